* gals12t__tff_1 recovery cross-check
* ============================================================================
* gals12t__tff_1.recovery.sp: CLR recovery to T by a second search
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../cells/gals12t__tff_1/gals12t__tff_1.spice
.temp 25
.option num_threads=1 reltol=1e-4

* Both edges are 10 ps from 20% to 80%, so each ramp lasts 16.67 ps and its
* 50% point lies 8.33 ps after its start. CLR falls at 1 ns; T rises gap
* later. Q is read 2 ns after T's edge.
.param supply = 1.8
.param half   = 8.333p
.param fall   = 1n
.csparam supply = {supply}
.csparam half   = {half}
.csparam fall   = {fall}

* ----------------------------------------------------------------------------
* Cell, supplies and load
* ----------------------------------------------------------------------------

VPWR VPWR 0 {supply}
VPB  VPB  0 {supply}
VGND VGND 0 0
VNB  VNB  0 0

XDUT T CLR Q VGND VNB VPB VPWR gals12t__tff_1
CQ Q 0 0.5f

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VCLR CLR 0 PWL(0 {supply} {fall-half} {supply} {fall+half} 0)
VT   T   0 PWL(0 0 1.5n 0 1.51667n {supply} 10n {supply})

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* A gap passes when Q lies above 90% of the supply at the reading. The
* search halves a bracket of -0.3 to 0.7 ns, checking both ends first, down
* to 0.5 ps.
.control
set num_threads = 1
let low   = -300p
let high  = 700p
let trial = 0
let result = vector(2)
foreach gap -300p 700p
  let start = fall + $gap - half
  let stop  = fall + $gap + half
  let final = fall + $gap + 2n
  let end   = final + 10p
  alter @VT[pwl] = [ 0 0 $&start 0 $&stop $&supply 10n $&supply ]
  tran 1p $&end 0 1p
  meas tran q_end find v(Q) at=$&final
  let result[trial] = q_end
  let trial = trial + 1
  destroy all
end
if result[0] > 0.9*supply
  echo bracket_low_passes
end
if result[1] < 0.9*supply
  echo bracket_high_fails
end
while high - low > 0.5p
  let gap   = (low + high)/2
  let start = fall + gap - half
  let stop  = fall + gap + half
  let final = fall + gap + 2n
  let end   = final + 10p
  alter @VT[pwl] = [ 0 0 $&start 0 $&stop $&supply 10n $&supply ]
  tran 1p $&end 0 1p
  meas tran q_end find v(Q) at=$&final
  if q_end > 0.9*supply
    let high = gap
  else
    let low = gap
  end
  destroy all
end
let recovery = high*1e9
print recovery
quit 0
.endc

.end
