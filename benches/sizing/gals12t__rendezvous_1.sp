* ============================================================================
* gals12t__rendezvous_1.sp: Rendezvous element into the standard load
* ============================================================================

* CLR falls at 0.5 ns.  A rises at 1 ns and B at 2 ns, which sets Z.  A
* falls at 3 ns and B at 4 ns, which clears Z.  Both rise again at 5 ns and
* 5.5 ns, and CLR clears Z at 7 ns.
vrdv_a rdv_a_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd})
vrdv_b rdv_b_source 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 5.5n 0 5.55n {vdd})
vrdv_clr rdv_clr_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 7n 0 7.05n {vdd})
xrdv_a_driver rdv_a_source rdv_a driver
xrdv_b_driver rdv_b_source rdv_b driver
xrdv_clr_driver rdv_clr_source rdv_clr driver
xrdv rdv_a rdv_b rdv_clr rdv_z 0 0 vpwr vpwr gals12t__rendezvous_1
xrdv_z_load rdv_z standard_load
