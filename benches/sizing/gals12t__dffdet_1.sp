* ============================================================================
* gals12t__dffdet_1.sp: dual-edge flip-flop into the standard load
* ============================================================================

* CLK rises at 2, 6 and 10 ns and falls at 4, 8 and 12 ns.  D is set 1 ns
* before each edge, so Q rises at 2 ns (CLK rising), falls at 6 ns (rising),
* rises at 8 ns (falling) and falls at 12 ns (falling).
vdet_clk det_clk_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
vdet_d det_d_source 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 11n {vdd} 11.05n 0)
xdet_clk_driver det_clk_source det_clk driver
xdet_d_driver det_d_source det_d driver
xdet det_d det_clk det_q 0 0 vpwr vpwr gals12t__dffdet_1
xdet_q_load det_q standard_load
