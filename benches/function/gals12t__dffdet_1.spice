* gals12t__dffdet_1 function bench
* ============================================================================
* gals12t__dffdet_1.spice: dual-edge flip-flop function and clock-to-output
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gals12t__dffdet_1/gals12t__dffdet_1.spice
.temp 25

* Inputs ramp over slew/0.6, so 20% to 80% takes exactly the slew. A rest of
* 1 s is needed because a node held only on charge still holds after 1 ms in
* these models.
.param supply = 1.8
.param load   = 13.5f
.param slew   = 50p
.param h      = {slew/0.6/2}
.param rest   = 1
.csparam rest = {rest}

* ----------------------------------------------------------------------------
* Cell, supplies and load
* ----------------------------------------------------------------------------

VPWR VPWR 0 {supply}
VGND VGND 0 0

XDUT D CLK Q VGND VGND VPWR VPWR gals12t__dffdet_1

* standard load, three inputs of sky130_fd_sc_hd__inv_2
CLOAD Q VGND {load}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Twelve edges 2 ns apart, then CLK rests low and high while D moves
VCLK CLK VGND PWL(0 0
+ {2n-h}         0         {2n+h}         {supply}
+ {4n-h}         {supply}  {4n+h}         0
+ {6n-h}         0         {6n+h}         {supply}
+ {8n-h}         {supply}  {8n+h}         0
+ {10n-h}        0         {10n+h}        {supply}
+ {12n-h}        {supply}  {12n+h}        0
+ {14n-h}        0         {14n+h}        {supply}
+ {16n-h}        {supply}  {16n+h}        0
+ {18n-h}        0         {18n+h}        {supply}
+ {20n-h}        {supply}  {20n+h}        0
+ {22n-h}        0         {22n+h}        {supply}
+ {24n-h}        {supply}  {24n+h}        0
+ {rest-h}       0         {rest+h}       {supply}
+ {2*rest-h}     {supply}  {2*rest+h}     0)

* D settles 1 ns before each edge: 1 0 1 1 0 0 0 1 1 0 1 0, then 1 and 0
VD D VGND PWL(0 0
+ {1n-h}         0         {1n+h}         {supply}
+ {3n-h}         {supply}  {3n+h}         0
+ {5n-h}         0         {5n+h}         {supply}
+ {9n-h}         {supply}  {9n+h}         0
+ {15n-h}        0         {15n+h}        {supply}
+ {19n-h}        {supply}  {19n+h}        0
+ {21n-h}        0         {21n+h}        {supply}
+ {23n-h}        {supply}  {23n+h}        0
+ {0.3*rest-h}   0         {0.3*rest+h}   {supply}
+ {0.6*rest-h}   {supply}  {0.6*rest+h}   0
+ {0.9*rest-h}   0         {0.9*rest+h}   {supply}
+ {1.3*rest-h}   {supply}  {1.3*rest+h}   0
+ {1.6*rest-h}   0         {1.6*rest+h}   {supply}
+ {1.9*rest-h}   {supply}  {1.9*rest+h}   0)

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* Each edge opens a window that ends just before the next edge. Q must stay
* within 10% of the expected rail over it, from 0.9 ns after the edge when Q
* changes and from the edge itself when it holds, so a glitch also fails.
* Times are passed to meas with six digits only, so the rest windows keep
* 1 ms from their edges.
.control
set num_threads = 1

* fast edges
tran 1p 26n
let supply   = v(VPWR)[0]
let half     = supply/2
let failures = 0

* worst delay after CLK rise to Q rise and fall, after CLK fall to Q rise and fall
let worst = vector(4)*0

echo
echo "edge  time_ns  clk   d  q_min_v  q_max_v  clk_to_q_ps  result"
compose edge_time values 2n 4n 6n 8n 10n 12n 14n 16n 18n 20n 22n 24n
compose edge_data values 1  0  1  1  0   0   0   1   1   0   1   0
let previous = 0
let k = 0
while k lt length(edge_time)
  let t_edge = edge_time[k]
  let t_from = t_edge + 0.9n
  let t_end  = t_edge + 1.95n
  let t_ns   = t_edge*1e9
  let edge   = k + 1
  let data   = edge_data[k]
  if k % 2 eq 0
    set clk_direction = rise
  else
    set clk_direction = fall
  end
  set delay_text = "-"
  let ok = 1

  if k gt 0
    if data eq previous
      let t_from = t_edge
    else
      let arc = 2*(k % 2) + 1 - data
      if data eq 1
        set q_direction = rise
      else
        set q_direction = fall
      end
      let t_trig = t_edge - 0.3n
      let delay  = -1
      meas tran delay trig v(CLK) val=$&half td=$&t_trig $clk_direction=1 targ v(Q) val=$&half td=$&t_trig $q_direction=1
      let delay_ps = floor(delay*1e13 + 0.5)/10
      set delay_text = "$&delay_ps"
      if delay le 0
        let ok = 0
        set delay_text = none
      end
      if delay_ps gt worst[arc]
        let worst[arc] = delay_ps
      end
    end
  end

  meas tran q_min min v(Q) from=$&t_from to=$&t_end
  meas tran q_max max v(Q) from=$&t_from to=$&t_end
  if q_min lt (data - 0.1)*supply
    let ok = 0
  end
  if q_max gt (data + 0.1)*supply
    let ok = 0
  end
  if ok
    set result = pass
  else
    set result = fail
    let failures = failures + 1
  end
  let q_min_v = floor(q_min*1000 + 0.5)/1000
  let q_max_v = floor(q_max*1000 + 0.5)/1000
  echo "$&edge  $&t_ns  $clk_direction  $&data  $&q_min_v  $&q_max_v  $delay_text  $result"
  let previous = data
  let k = k + 1
end

let i = 0
while i lt 4
  if worst[i] le 0
    echo "dffdet_1: arc $&i has no clock-to-output figure"
    let failures = failures + 1
  end
  let i = i + 1
end
let rise_rise = worst[0]
let rise_fall = worst[1]
let fall_rise = worst[2]
let fall_fall = worst[3]
set worst_rise_rise = "$&rise_rise"
set worst_rise_fall = "$&rise_fall"
set worst_fall_rise = "$&fall_rise"
set worst_fall_fall = "$&fall_fall"
set failures_fast   = "$&failures"

* rests in each clock phase
let stop = 2*rest + 2m
let step = rest/1000
tran 1n $&stop 0 $&step
let supply   = v(VPWR)[0]
let failures = $failures_fast

* A node that floats towards mid-rail in a rest draws crowbar current in the
* gates it drives, even where Q stays right.
let current_limit = 100n

echo
echo "edge  from_s  to_s  clk   d  q_min_v  q_max_v  supply_na  result"
let rest_from = vector(3)
let rest_to   = vector(3)
let rest_from[0] = 26n
let rest_to[0]   = rest - 1m
let rest_from[1] = rest + 1m
let rest_to[1]   = 2*rest - 1m
let rest_from[2] = 2*rest + 1m
let rest_to[2]   = 2*rest + 2m
compose rest_data values 0  1  0
compose rest_edge values 12 13 14
let k = 0
while k lt length(rest_from)
  let t_from = rest_from[k]
  let t_end  = rest_to[k]
  let edge   = rest_edge[k]
  let data   = rest_data[k]
  if data eq 1
    set clk_level = high
  else
    set clk_level = low
  end
  let ok = 1

  meas tran q_min min v(Q) from=$&t_from to=$&t_end
  meas tran q_max max v(Q) from=$&t_from to=$&t_end
  if q_min lt (data - 0.1)*supply
    let ok = 0
  end
  if q_max gt (data + 0.1)*supply
    let ok = 0
  end

  set current_text = "-"
  if k lt 2
    let t_quiet = (k + 0.95)*rest
    let t_still = (k + 0.99)*rest
    meas tran current avg i(VPWR) from=$&t_quiet to=$&t_still
    let current_na = floor(abs(current)*1e12 + 0.5)/1000
    set current_text = "$&current_na"
    if abs(current) gt current_limit
      let ok = 0
    end
  end

  if ok
    set result = pass
  else
    set result = fail
    let failures = failures + 1
  end
  let q_min_v = floor(q_min*1000 + 0.5)/1000
  let q_max_v = floor(q_max*1000 + 0.5)/1000
  echo "$&edge  $&t_from  $&t_end  $clk_level  $&data  $&q_min_v  $&q_max_v  $current_text  $result"
  let k = k + 1
end

* figures
echo
echo "dffdet_1.clk_rise_to_q_rise_ps = $worst_rise_rise"
echo "dffdet_1.clk_rise_to_q_fall_ps = $worst_rise_fall"
echo "dffdet_1.clk_fall_to_q_rise_ps = $worst_fall_rise"
echo "dffdet_1.clk_fall_to_q_fall_ps = $worst_fall_fall"
echo "dffdet_1.failures = $&failures"
if failures gt 0
  echo "dffdet_1.function = fail"
  quit 1
end
echo "dffdet_1.function = pass"
quit 0
.endc

.end
