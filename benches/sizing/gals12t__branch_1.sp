* ============================================================================
* gals12t__branch_1.sp: Branch element, both outputs into the standard load
* ============================================================================

* A rises at 1 ns and falls at 3 ns
vbranch_a branch_a_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbranch_a_driver branch_a_source branch_a driver
xbranch branch_a branch_x1 branch_x2 0 0 vpwr vpwr gals12t__branch_1
xbranch_x1_load branch_x1 standard_load
xbranch_x2_load branch_x2 standard_load
