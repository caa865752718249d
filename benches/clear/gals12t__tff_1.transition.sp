* gals12t__tff_1 clear transition bench
* ============================================================================
* gals12t__tff_1.transition.sp: clear arc from each held side state
* ============================================================================

* python -m gals12t.clear transition puts the models and the cell before
* this, and alters CLR's source and the two loads before each run.
.option num_threads=1 reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* ----------------------------------------------------------------------------
* Cells held at Q = 1, one with T low and one with T high
* ----------------------------------------------------------------------------

* y2 equals Q, and y1 equals Q with T low and its complement with T high.
* The operating point is solved with both held, so every other node starts
* where a long hold leaves it.
XLOW  tlow  clr qlow  vgnd vgnd vpwr vpwr gals12t__tff_1
XHIGH thigh clr qhigh vgnd vgnd vpwr vpwr gals12t__tff_1
CLOW  qlow  vgnd 0.5f
CHIGH qhigh vgnd 0.5f
.ic v(xlow.y1)={vdd} v(xlow.y2)={vdd} v(xhigh.y1)=0 v(xhigh.y2)={vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VTLOW  tlow  vgnd 0
VTHIGH thigh vgnd {vdd}
VCLR   clr   vgnd PWL(0 0 1 0)
