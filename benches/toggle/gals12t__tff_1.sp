* gals12t__tff_1 toggle-margin bench
* ============================================================================
* gals12t__tff_1.sp: T flip-flop through two toggle periods after a clear
* ============================================================================

* python -m gals12t.toggle puts the models, the cell, XDUT, the timing
* parameters (clear, first, period, stop) and the measurements around this.
.option num_threads=1

* Inputs ramp over slew/0.6, so 20% to 80% takes exactly the slew.
.param half  = {vdd/2}
.param load  = 13.5f
.param slew  = 50p
.param ramp  = {slew/0.6}

* ----------------------------------------------------------------------------
* Supplies and load
* ----------------------------------------------------------------------------

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* standard load, three inputs of sky130_fd_sc_hd__inv_2
CLOAD q vgnd {load}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* CLR is high from the start and falls with T low, so the cell leaves the
* clear in T CLR y1 y2 = 0000. T then rises, falls, rises and falls.
VCLR clr vgnd PWL(0 {vdd} {clear} {vdd} {clear+ramp} 0)
VT t vgnd PWL(0 0
+ {first}            0       {first+ramp}            {vdd}
+ {first+period}     {vdd}   {first+period+ramp}     0
+ {first+2*period}   0       {first+2*period+ramp}   {vdd}
+ {first+3*period}   {vdd}   {first+3*period+ramp}   0)
