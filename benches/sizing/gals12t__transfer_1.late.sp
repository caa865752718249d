* ============================================================================
* gals12t__transfer_1.late.sp: Transfer element with DONE after the re-arm
* ============================================================================

* Shares INIT and CLR with gals12t__transfer_1.sp.  DONE is RUN through two
* long-channel inverter pairs and a driver, about 2.5 ns at the typical
* corner, so it comes after the lower flip-flop has re-armed.

xlate transfer_init late_done transfer_clr late_run late_complete 0 0 vpwr vpwr gals12t__transfer_1
xlate_run_load late_run standard_load
xlate_complete_load late_complete standard_load
xlate_delay1 late_run late_middle delay_pair length=1
xlate_delay2 late_middle late_delayed delay_pair length=1
xlate_done_driver late_delayed late_done driver

.meas tran late_done_1 when v(late_done)=half rise=1
.meas tran late_done_2 when v(late_done)=half rise=2
.meas tran late_l_y1_1 when v(xlate.l_y1)=half cross=1 td=1.9n
.meas tran late_l_y1_2 when v(xlate.l_y1)=half cross=2 td=1.9n
