* gals12t__dff2_1 function bench
* ============================================================================
* gals12t__dff2_1.spice: two-bit flip-flop function and clock-to-output
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gals12t__dff2_1/gals12t__dff2_1.spice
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
* Cell, supplies and loads
* ----------------------------------------------------------------------------

VPWR VPWR 0 {supply}
VGND VGND 0 0

XDUT D0 D1 CLK Q0 Q1 VGND VGND VPWR VPWR gals12t__dff2_1

* standard load, three inputs of sky130_fd_sc_hd__inv_2
CLOAD0 Q0 VGND {load}
CLOAD1 Q1 VGND {load}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Eight rising edges 4 ns apart. CLK then rests low, rises, rests high, falls
* and rises once more 2 ms later.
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
+ {26n-h}        0         {26n+h}        {supply}
+ {28n-h}        {supply}  {28n+h}        0
+ {30n-h}        0         {30n+h}        {supply}
+ {32n-h}        {supply}  {32n+h}        0
+ {rest-h}       0         {rest+h}       {supply}
+ {2*rest-h}     {supply}  {2*rest+h}     0
+ {2*rest+2m-h}  0         {2*rest+2m+h}  {supply})

* Each bit settles 1 ns before a rising edge and turns to its complement 1 ns
* after it, so that a capture on the falling edge would show at Q.
* D0 at the rising edges: 1 0 0 1 1 0 1 0, then 1 and 0
VD0 D0 VGND PWL(0 0
+ {1n-h}         0         {1n+h}         {supply}
+ {3n-h}         {supply}  {3n+h}         0
+ {7n-h}         0         {7n+h}         {supply}
+ {9n-h}         {supply}  {9n+h}         0
+ {11n-h}        0         {11n+h}        {supply}
+ {15n-h}        {supply}  {15n+h}        0
+ {17n-h}        0         {17n+h}        {supply}
+ {19n-h}        {supply}  {19n+h}        0
+ {23n-h}        0         {23n+h}        {supply}
+ {27n-h}        {supply}  {27n+h}        0
+ {31n-h}        0         {31n+h}        {supply}
+ {0.3*rest-h}   {supply}  {0.3*rest+h}   0
+ {0.6*rest-h}   0         {0.6*rest+h}   {supply}
+ {1.3*rest-h}   {supply}  {1.3*rest+h}   0
+ {1.6*rest-h}   0         {1.6*rest+h}   {supply}
+ {1.9*rest-h}   {supply}  {1.9*rest+h}   0)

* D1 at the rising edges: 0 0 1 1 0 1 0 1, then 0 and 1
VD1 D1 VGND PWL(0 0
+ {3n-h}         0         {3n+h}         {supply}
+ {5n-h}         {supply}  {5n+h}         0
+ {7n-h}         0         {7n+h}         {supply}
+ {11n-h}        {supply}  {11n+h}        0
+ {13n-h}        0         {13n+h}        {supply}
+ {15n-h}        {supply}  {15n+h}        0
+ {19n-h}        0         {19n+h}        {supply}
+ {23n-h}        {supply}  {23n+h}        0
+ {27n-h}        0         {27n+h}        {supply}
+ {31n-h}        {supply}  {31n+h}        0
+ {0.3*rest-h}   0         {0.3*rest+h}   {supply}
+ {0.6*rest-h}   {supply}  {0.6*rest+h}   0
+ {1.3*rest-h}   0         {1.3*rest+h}   {supply}
+ {1.6*rest-h}   {supply}  {1.6*rest+h}   0
+ {1.9*rest-h}   0         {1.9*rest+h}   {supply})

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* Each rising edge opens a window that ends just before the next one, across
* the falling edge between them. Each Q must stay within 10% of the expected
* rail over it, from 0.9 ns after the edge when that Q changes and from the
* edge itself when it holds, so a glitch also fails. Times are passed to meas
* with six digits only, so the rest windows keep 1 ms from their edges.
.control
set num_threads = 1

* fast edges
tran 1p 34n
let supply   = v(VPWR)[0]
let half     = supply/2
let failures = 0

* worst delay of Q0 rise, Q0 fall, Q1 rise and Q1 fall
let worst = vector(4)*0

echo
echo "edge  time_ns  bit  d  q_min_v  q_max_v  clk_to_q_ps  result"
compose edge_time values 2n 6n 10n 14n 18n 22n 26n 30n
compose d0_data   values 1  0  0   1   1   0   1   0
compose d1_data   values 0  0  1   1   0   1   0   1
let k = 0
while k lt length(edge_time)
  let t_edge = edge_time[k]
  let t_end  = t_edge + 3.95n
  let t_ns   = t_edge*1e9
  let edge   = k + 1
  foreach bit 0 1
    let previous = 0
    if $bit eq 0
      let data = d0_data[k]
      if k gt 0
        let previous = d0_data[k - 1]
      end
    else
      let data = d1_data[k]
      if k gt 0
        let previous = d1_data[k - 1]
      end
    end
    let t_from = t_edge + 0.9n
    set delay_text = "-"
    let ok = 1

    if k gt 0
      if data eq previous
        let t_from = t_edge
      else
        let arc = 2*$bit + 1 - data
        if data eq 1
          set q_direction = rise
        else
          set q_direction = fall
        end
        let t_trig = t_edge - 0.3n
        let delay  = -1
        meas tran delay trig v(CLK) val=$&half td=$&t_trig rise=1 targ v(Q$bit) val=$&half td=$&t_trig $q_direction=1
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

    meas tran q_min min v(Q$bit) from=$&t_from to=$&t_end
    meas tran q_max max v(Q$bit) from=$&t_from to=$&t_end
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
    echo "$&edge  $&t_ns  $bit  $&data  $&q_min_v  $&q_max_v  $delay_text  $result"
  end
  let k = k + 1
end

let i = 0
while i lt 4
  if worst[i] le 0
    echo "dff2_1: arc $&i has no clock-to-output figure"
    let failures = failures + 1
  end
  let i = i + 1
end
let q0_rise = worst[0]
let q0_fall = worst[1]
let q1_rise = worst[2]
let q1_fall = worst[3]
set worst_q0_rise = "$&q0_rise"
set worst_q0_fall = "$&q0_fall"
set worst_q1_rise = "$&q1_rise"
set worst_q1_fall = "$&q1_fall"
set failures_fast = "$&failures"

* rests in each clock phase
let stop = 2*rest + 4m
let step = rest/1000
tran 1n $&stop 0 $&step
let supply   = v(VPWR)[0]
let failures = $failures_fast

* A node that floats towards mid-rail in a rest draws crowbar current in the
* gates it drives, even where Q stays right.
let current_limit = 100n

echo
echo "edge  from_s  to_s  bit  d  q_min_v  q_max_v  supply_na  result"
let rest_from = vector(3)
let rest_to   = vector(3)
let rest_from[0] = 34n
let rest_to[0]   = rest - 1m
let rest_from[1] = rest + 1m
let rest_to[1]   = 2*rest + 1m
let rest_from[2] = 2*rest + 3m
let rest_to[2]   = 2*rest + 4m
compose rest_edge values 8 9 10
compose r0_data   values 0 1 0
compose r1_data   values 1 0 1
let k = 0
while k lt length(rest_from)
  let t_from = rest_from[k]
  let t_end  = rest_to[k]
  let edge   = rest_edge[k]

  set current_text = "-"
  let ok = 1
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

  let current_ok = ok
  foreach bit 0 1
    if $bit eq 0
      let data = r0_data[k]
    else
      let data = r1_data[k]
    end
    let ok = current_ok
    meas tran q_min min v(Q$bit) from=$&t_from to=$&t_end
    meas tran q_max max v(Q$bit) from=$&t_from to=$&t_end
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
    echo "$&edge  $&t_from  $&t_end  $bit  $&data  $&q_min_v  $&q_max_v  $current_text  $result"
  end
  let k = k + 1
end

* figures
echo
echo "dff2_1.clk_to_q0_rise_ps = $worst_q0_rise"
echo "dff2_1.clk_to_q0_fall_ps = $worst_q0_fall"
echo "dff2_1.clk_to_q1_rise_ps = $worst_q1_rise"
echo "dff2_1.clk_to_q1_fall_ps = $worst_q1_fall"
echo "dff2_1.failures = $&failures"
if failures gt 0
  echo "dff2_1.function = fail"
  quit 1
end
echo "dff2_1.function = pass"
quit 0
.endc

.end
