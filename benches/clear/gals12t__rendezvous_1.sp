* gals12t__rendezvous_1 clear width and release bench
* ============================================================================
* gals12t__rendezvous_1.sp: CLR pulse width and release from held states
* ============================================================================

* python -m gals12t.release puts the models, the cell and the kit's inv_2
* before this, and alters the PWL sources before each trial.
.option num_threads=1 reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* ----------------------------------------------------------------------------
* Standard load
* ----------------------------------------------------------------------------

* Three inputs of the kit's inv_2, their outputs open
.subckt standard_load a vgnd vpwr
xload1 a vgnd vgnd vpwr vpwr open1 sky130_fd_sc_hd__inv_2
xload2 a vgnd vgnd vpwr vpwr open2 sky130_fd_sc_hd__inv_2
xload3 a vgnd vgnd vpwr vpwr open3 sky130_fd_sc_hd__inv_2
.ends

* ----------------------------------------------------------------------------
* Width cells, held at Z = 1
* ----------------------------------------------------------------------------

* One input high keeps the majority at Z, so a CLR pulse that is too short
* lets Z come back.
XWA vpwr vgnd clrw zwa vgnd vgnd vpwr vpwr gals12t__rendezvous_1
XWB vgnd vpwr clrw zwb vgnd vgnd vpwr vpwr gals12t__rendezvous_1
XLWA zwa vgnd vpwr standard_load
XLWB zwb vgnd vpwr standard_load

* ----------------------------------------------------------------------------
* Race cells, held at Z = 1 with A and B high
* ----------------------------------------------------------------------------

* CLR clears both. Then A falls in XRA and B falls in XRB, racing the fall
* of CLR: Z stays low when the input wins and rises when CLR wins.
XRA ra   vpwr clrr zra vgnd vgnd vpwr vpwr gals12t__rendezvous_1
XRB vpwr rb   clrr zrb vgnd vgnd vpwr vpwr gals12t__rendezvous_1
XLRA zra vgnd vpwr standard_load
XLRB zrb vgnd vpwr standard_load

* The operating point is solved with maj_n held low, so Z and every other
* node start where a long hold at Z = 1 leaves them.
.ic v(xwa.maj_n)=0 v(xwb.maj_n)=0 v(xra.maj_n)=0 v(xrb.maj_n)=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VCLRW clrw vgnd PWL(0 0 1 0)
VCLRR clrr vgnd PWL(0 0 1 0)
VRA   ra   vgnd PWL(0 {vdd} 1 {vdd})
VRB   rb   vgnd PWL(0 {vdd} 1 {vdd})
