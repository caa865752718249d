* ============================================================================
* gals12t__transfer_1.sp: Transfer element passing two tokens, DONE following RUN
* ============================================================================

* CLR falls at 0.5 ns.  INIT rises at 2 ns and falls at 9 ns, one token
* each.  DONE is RUN through a long-channel inverter pair and a driver, so
* it rises while RUN is high and COMPLETE waits for the re-arm.  Ideal
* delays (a transmission line, an XSPICE buffer) made ngspice's time step
* collapse at their edges, so real gates are used.
.subckt delay_pair a y length=1
xn1 middle a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={length}
xp1 middle a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l={length}
xn2 y middle 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l={length}
xp2 y middle vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l={length}
.ends

vtransfer_init transfer_init_source 0 pwl(0 0 2n 0 2.05n {vdd} 9n {vdd} 9.05n 0)
vtransfer_clr transfer_clr_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xtransfer_init_driver transfer_init_source transfer_init driver
xtransfer_clr_driver transfer_clr_source transfer_clr driver

xearly transfer_init early_done transfer_clr early_run early_complete 0 0 vpwr vpwr gals12t__transfer_1
xearly_run_load early_run standard_load
xearly_complete_load early_complete standard_load
xearly_delay early_run early_delayed delay_pair length=0.5
xearly_done_driver early_delayed early_done driver

* RUN pulses, two tokens
.meas tran early_run_width_1 trig v(early_run) val=half rise=1 targ v(early_run) val=half fall=1
.meas tran early_run_width_2 trig v(early_run) val=half rise=2 targ v(early_run) val=half fall=2

* Order of events in each token
.meas tran early_init_1     when v(transfer_init)=half cross=1
.meas tran early_init_2     when v(transfer_init)=half cross=2
.meas tran early_run_rise_1 when v(early_run)=half rise=1
.meas tran early_run_rise_2 when v(early_run)=half rise=2
.meas tran early_run_fall_1 when v(early_run)=half fall=1
.meas tran early_run_fall_2 when v(early_run)=half fall=2
.meas tran early_l_y2_1     when v(xearly.l_y2)=half cross=1
.meas tran early_l_y2_2     when v(xearly.l_y2)=half cross=2
.meas tran early_l_y1_1     when v(xearly.l_y1)=half cross=1 td=1.9n
.meas tran early_l_y1_2     when v(xearly.l_y1)=half cross=2 td=1.9n
.meas tran early_done_1     when v(early_done)=half rise=1
.meas tran early_done_2     when v(early_done)=half rise=2
.meas tran early_u_y2_1     when v(xearly.u_y2)=half cross=1
.meas tran early_u_y2_2     when v(xearly.u_y2)=half cross=2
.meas tran early_complete_1 when v(early_complete)=half cross=1
.meas tran early_complete_2 when v(early_complete)=half cross=2

* Levels while CLR is high, between the tokens and after the second
.meas tran early_clear_run      find v(early_run)      at=0.4n
.meas tran early_clear_complete find v(early_complete) at=0.4n
.meas tran early_clear_l_y2     find v(xearly.l_y2)    at=0.4n
.meas tran early_clear_l_y1     find v(xearly.l_y1)    at=0.4n
.meas tran early_clear_u_y2     find v(xearly.u_y2)    at=0.4n
.meas tran early_clear_u_y1     find v(xearly.u_y1)    at=0.4n
.meas tran early_quiet_run_1    max  v(early_run)      from=7.5n  to=8.9n
.meas tran early_quiet_run_2    max  v(early_run)      from=14.5n to=16n
.meas tran early_hold_complete  min  v(early_complete) from=7.5n  to=8.9n
.meas tran early_end_complete   max  v(early_complete) from=14.5n to=16n
