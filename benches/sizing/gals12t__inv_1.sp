* ============================================================================
* gals12t__inv_1.sp: unit inverter into the standard load
* ============================================================================

* A rises at 1 ns and falls at 3 ns
vinv_a inv_a_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xinv_a_driver inv_a_source inv_a driver
xinv inv_a inv_y 0 0 vpwr vpwr gals12t__inv_1
xinv_y_load inv_y standard_load
