* gals12t__inv_1 characteriser cross-check
* ============================================================================
* gals12t__inv_1.check.sp: typical inverter figures from a second deck
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../tests/fixtures/characterise/gals12t__inv_1.spice
.temp 25
.option num_threads=1

* Tolerances are tightened because the input charge is only a few fC and the
* internal energy a few fJ.
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17

* The input ramps between the rails over slew/0.6, so 20% to 80% takes
* exactly the Liberty slew. Every window runs from the start of a ramp to just
* before the next one, which is long enough for the supply and input currents
* to fall back to leakage.
.param supply = 1.8
.param load   = 13.5f
.param slew   = 53.13p
.param ramp   = {slew/0.6}
.param rise   = 1n
.param fall   = 11n
.param window = 9n
.param finish = 21n
.csparam supply = {supply}
.csparam load   = {load}
.csparam rise   = {rise}
.csparam fall   = {fall}
.csparam window = {window}
.csparam finish = {finish}

* ----------------------------------------------------------------------------
* Cell, supplies and load
* ----------------------------------------------------------------------------

VPWR VPWR 0 {supply}
VPB  VPB  0 {supply}
VGND VGND 0 0
VNB  VNB  0 0

XDUT A Y VGND VNB VPB VPWR gals12t__inv_1
CLOAD Y 0 {load}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VA A 0 PWL(0 0
+ {rise}  0         {rise+ramp}  {supply}
+ {fall}  {supply}  {fall+ramp}  0)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Current into a voltage source's positive node is positive, so the supplies
* and the input source deliver charge when their current is negative.
.control
set num_threads = 1
tran 1p $&finish 0 1p

let low  = 0.2*supply
let half = 0.5*supply
let high = 0.8*supply

* delays and slews
meas tran delay_fall trig v(A) val=$&half rise=1 targ v(Y) val=$&half fall=1
meas tran delay_rise trig v(A) val=$&half fall=1 targ v(Y) val=$&half rise=1
meas tran slew_fall  trig v(Y) val=$&high fall=1 targ v(Y) val=$&low  fall=1
meas tran slew_rise  trig v(Y) val=$&low  rise=1 targ v(Y) val=$&high rise=1

* input charge per edge
let rise_end = rise + window
let fall_end = fall + window
meas tran charge_rise integ i(VA) from=$&rise to=$&rise_end
meas tran charge_fall integ i(VA) from=$&fall to=$&fall_end

* Leakage is taken over the last nanosecond before each edge, where A has
* rested long enough at the rail, and the two states are averaged.
let supply_power = -supply*(i(VPWR) + i(VPB))
let quiet_low    = rise - 0.8n
let quiet_high   = fall - 1n
meas tran leakage_low  avg supply_power from=$&quiet_low  to=$&rise
meas tran leakage_high avg supply_power from=$&quiet_high to=$&fall

* supply energy per output edge
meas tran energy_fall integ supply_power from=$&rise to=$&rise_end
meas tran energy_rise integ supply_power from=$&fall to=$&fall_end

* figures in Liberty units
let leakage          = (leakage_low + leakage_high)/2
let cell_rise        = delay_rise*1e9
let cell_fall        = delay_fall*1e9
let rise_transition  = slew_rise*1e9
let fall_transition  = slew_fall*1e9
let rise_capacitance = -charge_rise/supply*1e12
let fall_capacitance = charge_fall/supply*1e12
let capacitance      = (rise_capacitance + fall_capacitance)/2
let rise_power       = (energy_rise - leakage*window - load*supply^2)*1e12
let fall_power       = (energy_fall - leakage*window)*1e12

echo
print cell_rise cell_fall rise_transition fall_transition
print rise_capacitance fall_capacitance capacitance
print rise_power fall_power
quit 0
.endc

.end
