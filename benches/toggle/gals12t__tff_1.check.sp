* gals12t__tff_1 toggle-margin cross-check
* ============================================================================
* gals12t__tff_1.check.sp: fork and state waveforms from a second deck
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../cells/gals12t__tff_1/gals12t__tff_1.spice
.temp -40
.option num_threads=1

.param supply = 1.95
.param load   = 13.5f
.param slew   = 50p
.param edge   = {slew/0.6}

* ----------------------------------------------------------------------------
* Cell, supplies and load
* ----------------------------------------------------------------------------

VPWR VPWR 0 {supply}
VGND VGND 0 0

XDUT T CLR Q VGND VGND VPWR VPWR gals12t__tff_1
CLOAD Q VGND {load}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLR falls at 0.5 ns. T starts to rise at 2 and 6 ns and to fall at 4 and
* 8 ns.
VCLR CLR VGND PULSE({supply} 0 0.5n {edge} {edge} 1 2)
VT   T   VGND PULSE(0 {supply} 2n {edge} {edge} {2n-edge} 4n 2)

* ----------------------------------------------------------------------------
* Waveforms
* ----------------------------------------------------------------------------

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 1p 10n 0 1p
wrdata tff_check.txt v(T) v(Q) v(xdut.tb) v(xdut.tp) v(xdut.n1) v(xdut.y1) v(xdut.y1b) v(xdut.m2) v(xdut.y2)
quit
.endc
.end
