* ============================================================================
* gals12t__dff2_1.sp: two-bit flip-flop, both outputs into the standard load
* ============================================================================

* CLK rises at 2, 6 and 10 ns.  Q0 rises at 2 ns and falls at 6 ns, Q1
* rises at 6 ns and falls at 10 ns.
vdff2_clk dff2_clk_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
vdff2_d0 dff2_d0_source 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vdff2_d1 dff2_d1_source 0 pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0)
xdff2_clk_driver dff2_clk_source dff2_clk driver
xdff2_d0_driver dff2_d0_source dff2_d0 driver
xdff2_d1_driver dff2_d1_source dff2_d1 driver
xdff2 dff2_d0 dff2_d1 dff2_clk dff2_q0 dff2_q1 0 0 vpwr vpwr gals12t__dff2_1
xdff2_q0_load dff2_q0 standard_load
xdff2_q1_load dff2_q1 standard_load
