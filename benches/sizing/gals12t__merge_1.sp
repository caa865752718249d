* ============================================================================
* gals12t__merge_1.sp: Merge element into the standard load
* ============================================================================

* With B low, A rises at 1 ns and falls at 3 ns (Z through nor_out).  B
* rises at 5 ns, then A rises at 7 ns and falls at 9 ns (Z straight from A).
vmerge_a merge_a_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
vmerge_b merge_b_source 0 pwl(0 0 5n 0 5.05n {vdd})
xmerge_a_driver merge_a_source merge_a driver
xmerge_b_driver merge_b_source merge_b driver
xmerge merge_a merge_b merge_z 0 0 vpwr vpwr gals12t__merge_1
xmerge_z_load merge_z standard_load
