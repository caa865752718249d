* ============================================================================
* gals12t__tff_1.sp: T flip-flop into the standard load
* ============================================================================

* CLR falls at 0.5 ns.  T rises at 2 ns (Q rises), falls at 4 ns, rises at
* 6 ns (Q falls) and falls at 8 ns.
vtff_t tff_t_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
vtff_clr tff_clr_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xtff_t_driver tff_t_source tff_t driver
xtff_clr_driver tff_clr_source tff_clr driver
xtff tff_t tff_clr tff_q 0 0 vpwr vpwr gals12t__tff_1
xtff_q_load tff_q standard_load
