* gals12t__tff_1 clear race bench
* ============================================================================
* gals12t__tff_1.race.sp: recovery and removal after a clear from held states
* ============================================================================

* python -m gals12t.clear race puts the models and the cell before this, and
* alters the two PWL sources before each trial.
.option num_threads=1 reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* ----------------------------------------------------------------------------
* Cells held at Q = 0 and Q = 1
* ----------------------------------------------------------------------------

* Both cells see the same T and CLR. With T low y1 and y2 equal Q, and the
* operating point is solved with them held there, so every other node
* starts where a long hold leaves it.
XQ0 t clr q0 vgnd vgnd vpwr vpwr gals12t__tff_1
XQ1 t clr q1 vgnd vgnd vpwr vpwr gals12t__tff_1
CQ0 q0 vgnd 0.5f
CQ1 q1 vgnd 0.5f
.ic v(xq0.y1)=0 v(xq0.y2)=0 v(xq1.y1)={vdd} v(xq1.y2)={vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VT   t   vgnd PWL(0 0 1 0)
VCLR clr vgnd PWL(0 0 1 0)
