* ============================================================================
* check.sp: unit inverter into the standard load
* ============================================================================

* The extracted unit inverter drives the standard load, and its input comes
* from two stages of fanout 6, close to its own effort, as in the fit.
vcheck check_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xcheck_driver check_in check_a driver
xcheck_0 check_a check_0 stage6
xcheck_1 check_0 check_1 stage6
xcheck check_1 check_y 0 0 vpwr vpwr unit_inverter
xcheck_load check_y standard_load

* The input rises at 1 ns, so the output rises first
.meas tran check_rise trig v(check_1) val=half fall=1 targ v(check_y) val=half rise=1
.meas tran check_fall trig v(check_1) val=half rise=1 targ v(check_y) val=half fall=1
