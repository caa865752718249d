* ============================================================================
* capacitance.sp: input capacitance of inv_2 and the unit inverter
* ============================================================================

* Each input is ramped by an ideal source over 83.3 ps (50 ps from 20 % to
* 80 %), and the charge that the source delivers during the ramp alone,
* divided by the swing, is the input capacitance of that edge.  Each cell is
* measured with its output open and with a fanout of three of its own kind.

* kit inv_2, output open and into three inv_2
vcin_inv2 cin_inv2 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
xcin_inv2 cin_inv2 0 0 vpwr vpwr cin_inv2_y sky130_fd_sc_hd__inv_2

vcin_inv2_fo3 cin_inv2_fo3 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
xcin_inv2_fo3 cin_inv2_fo3 0 0 vpwr vpwr cin_inv2_fo3_y sky130_fd_sc_hd__inv_2
xcin_inv2_fo3_load cin_inv2_fo3_y standard_load

* unit inverter, output open and into three unit inverters
vcin_inv1 cin_inv1 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
xcin_inv1 cin_inv1 cin_inv1_y 0 0 vpwr vpwr unit_inverter

vcin_inv1_fo3 cin_inv1_fo3 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
xcin_inv1_fo3 cin_inv1_fo3 cin_inv1_fo3_y 0 0 vpwr vpwr unit_inverter
xcin_inv1_fo3_1 cin_inv1_fo3_y open_fo3_1 0 0 vpwr vpwr unit_inverter
xcin_inv1_fo3_2 cin_inv1_fo3_y open_fo3_2 0 0 vpwr vpwr unit_inverter
xcin_inv1_fo3_3 cin_inv1_fo3_y open_fo3_3 0 0 vpwr vpwr unit_inverter

.meas tran cin_inv2_rise      integ i(vcin_inv2)     from=1n to=1.0833n
.meas tran cin_inv2_fall      integ i(vcin_inv2)     from=3n to=3.0833n
.meas tran cin_inv2_fo3_rise  integ i(vcin_inv2_fo3) from=1n to=1.0833n
.meas tran cin_inv2_fo3_fall  integ i(vcin_inv2_fo3) from=3n to=3.0833n
.meas tran cin_inv1_rise      integ i(vcin_inv1)     from=1n to=1.0833n
.meas tran cin_inv1_fall      integ i(vcin_inv1)     from=3n to=3.0833n
.meas tran cin_inv1_fo3_rise  integ i(vcin_inv1_fo3) from=1n to=1.0833n
.meas tran cin_inv1_fo3_fall  integ i(vcin_inv1_fo3) from=3n to=3.0833n

* unit inverter schematic with the diffusion estimate, into three of its own
vcin_sch cin_sch 0 pwl(0 0 1n 0 1.0833n {vdd} 3n {vdd} 3.0833n 0)
xcin_sch cin_sch cin_sch_y 0 0 vpwr vpwr gals12t__inv_1
xcin_sch_1 cin_sch_y open_sch_1 0 0 vpwr vpwr gals12t__inv_1
xcin_sch_2 cin_sch_y open_sch_2 0 0 vpwr vpwr gals12t__inv_1
xcin_sch_3 cin_sch_y open_sch_3 0 0 vpwr vpwr gals12t__inv_1
.meas tran cin_sch_fo3_rise   integ i(vcin_sch)      from=1n to=1.0833n
.meas tran cin_sch_fo3_fall   integ i(vcin_sch)      from=3n to=3.0833n

* The whole transition, ramp and settling, for comparison
.meas tran cin_inv2_settled   integ i(vcin_inv2)     from=1n to=2.9n
.meas tran cin_inv1_settled   integ i(vcin_inv1)     from=1n to=2.9n
