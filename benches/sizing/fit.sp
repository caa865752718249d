* ============================================================================
* fit.sp: fanout chains of the unit inverter
* ============================================================================

* Three stages of fanout h each, the last one loaded by the chain's end
* inverter and its own dummies.  The third stage is measured, so its input
* edge comes from a stage of the same fanout.  Dummy outputs are open.

.subckt stage1 a y
xgate a y 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage2 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage3 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage4 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
xdummy3 y open3 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage6 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
xdummy3 y open3 0 0 vpwr vpwr unit_inverter
xdummy4 y open4 0 0 vpwr vpwr unit_inverter
xdummy5 y open5 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage8 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
xdummy3 y open3 0 0 vpwr vpwr unit_inverter
xdummy4 y open4 0 0 vpwr vpwr unit_inverter
xdummy5 y open5 0 0 vpwr vpwr unit_inverter
xdummy6 y open6 0 0 vpwr vpwr unit_inverter
xdummy7 y open7 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage12 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
xdummy3 y open3 0 0 vpwr vpwr unit_inverter
xdummy4 y open4 0 0 vpwr vpwr unit_inverter
xdummy5 y open5 0 0 vpwr vpwr unit_inverter
xdummy6 y open6 0 0 vpwr vpwr unit_inverter
xdummy7 y open7 0 0 vpwr vpwr unit_inverter
xdummy8 y open8 0 0 vpwr vpwr unit_inverter
xdummy9 y open9 0 0 vpwr vpwr unit_inverter
xdummy10 y open10 0 0 vpwr vpwr unit_inverter
xdummy11 y open11 0 0 vpwr vpwr unit_inverter
.ends

.subckt stage16 a y
xgate a y 0 0 vpwr vpwr unit_inverter
xdummy1 y open1 0 0 vpwr vpwr unit_inverter
xdummy2 y open2 0 0 vpwr vpwr unit_inverter
xdummy3 y open3 0 0 vpwr vpwr unit_inverter
xdummy4 y open4 0 0 vpwr vpwr unit_inverter
xdummy5 y open5 0 0 vpwr vpwr unit_inverter
xdummy6 y open6 0 0 vpwr vpwr unit_inverter
xdummy7 y open7 0 0 vpwr vpwr unit_inverter
xdummy8 y open8 0 0 vpwr vpwr unit_inverter
xdummy9 y open9 0 0 vpwr vpwr unit_inverter
xdummy10 y open10 0 0 vpwr vpwr unit_inverter
xdummy11 y open11 0 0 vpwr vpwr unit_inverter
xdummy12 y open12 0 0 vpwr vpwr unit_inverter
xdummy13 y open13 0 0 vpwr vpwr unit_inverter
xdummy14 y open14 0 0 vpwr vpwr unit_inverter
xdummy15 y open15 0 0 vpwr vpwr unit_inverter
.ends

vfit fit_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* fanout 1
xfit1_driver fit_in fit1_a driver
xfit1_0 fit1_a fit1_0 stage1
xfit1_1 fit1_0 fit1_1 stage1
xfit1_2 fit1_1 fit1_2 stage1
xfit1_end fit1_2 fit1_end 0 0 vpwr vpwr unit_inverter

* fanout 2
xfit2_driver fit_in fit2_a driver
xfit2_0 fit2_a fit2_0 stage2
xfit2_1 fit2_0 fit2_1 stage2
xfit2_2 fit2_1 fit2_2 stage2
xfit2_end fit2_2 fit2_end 0 0 vpwr vpwr unit_inverter

* fanout 3
xfit3_driver fit_in fit3_a driver
xfit3_0 fit3_a fit3_0 stage3
xfit3_1 fit3_0 fit3_1 stage3
xfit3_2 fit3_1 fit3_2 stage3
xfit3_end fit3_2 fit3_end 0 0 vpwr vpwr unit_inverter

* fanout 4
xfit4_driver fit_in fit4_a driver
xfit4_0 fit4_a fit4_0 stage4
xfit4_1 fit4_0 fit4_1 stage4
xfit4_2 fit4_1 fit4_2 stage4
xfit4_end fit4_2 fit4_end 0 0 vpwr vpwr unit_inverter

* fanout 6
xfit6_driver fit_in fit6_a driver
xfit6_0 fit6_a fit6_0 stage6
xfit6_1 fit6_0 fit6_1 stage6
xfit6_2 fit6_1 fit6_2 stage6
xfit6_end fit6_2 fit6_end 0 0 vpwr vpwr unit_inverter

* fanout 8
xfit8_driver fit_in fit8_a driver
xfit8_0 fit8_a fit8_0 stage8
xfit8_1 fit8_0 fit8_1 stage8
xfit8_2 fit8_1 fit8_2 stage8
xfit8_end fit8_2 fit8_end 0 0 vpwr vpwr unit_inverter

* fanout 12
xfit12_driver fit_in fit12_a driver
xfit12_0 fit12_a fit12_0 stage12
xfit12_1 fit12_0 fit12_1 stage12
xfit12_2 fit12_1 fit12_2 stage12
xfit12_end fit12_2 fit12_end 0 0 vpwr vpwr unit_inverter

* fanout 16
xfit16_driver fit_in fit16_a driver
xfit16_0 fit16_a fit16_0 stage16
xfit16_1 fit16_0 fit16_1 stage16
xfit16_2 fit16_1 fit16_2 stage16
xfit16_end fit16_2 fit16_end 0 0 vpwr vpwr unit_inverter

* The input rises at 1 ns, so the third stage's output falls first
.meas tran fit_fall_h1 trig v(fit1_1) val=half rise=1 targ v(fit1_2) val=half fall=1
.meas tran fit_rise_h1 trig v(fit1_1) val=half fall=1 targ v(fit1_2) val=half rise=1
.meas tran fit_fall_h2 trig v(fit2_1) val=half rise=1 targ v(fit2_2) val=half fall=1
.meas tran fit_rise_h2 trig v(fit2_1) val=half fall=1 targ v(fit2_2) val=half rise=1
.meas tran fit_fall_h3 trig v(fit3_1) val=half rise=1 targ v(fit3_2) val=half fall=1
.meas tran fit_rise_h3 trig v(fit3_1) val=half fall=1 targ v(fit3_2) val=half rise=1
.meas tran fit_fall_h4 trig v(fit4_1) val=half rise=1 targ v(fit4_2) val=half fall=1
.meas tran fit_rise_h4 trig v(fit4_1) val=half fall=1 targ v(fit4_2) val=half rise=1
.meas tran fit_fall_h6 trig v(fit6_1) val=half rise=1 targ v(fit6_2) val=half fall=1
.meas tran fit_rise_h6 trig v(fit6_1) val=half fall=1 targ v(fit6_2) val=half rise=1
.meas tran fit_fall_h8 trig v(fit8_1) val=half rise=1 targ v(fit8_2) val=half fall=1
.meas tran fit_rise_h8 trig v(fit8_1) val=half fall=1 targ v(fit8_2) val=half rise=1
.meas tran fit_fall_h12 trig v(fit12_1) val=half rise=1 targ v(fit12_2) val=half fall=1
.meas tran fit_rise_h12 trig v(fit12_1) val=half fall=1 targ v(fit12_2) val=half rise=1
.meas tran fit_fall_h16 trig v(fit16_1) val=half rise=1 targ v(fit16_2) val=half fall=1
.meas tran fit_rise_h16 trig v(fit16_1) val=half fall=1 targ v(fit16_2) val=half rise=1
