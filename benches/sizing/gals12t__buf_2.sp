* ============================================================================
* gals12t__buf_2.sp: buffer into the standard load
* ============================================================================

* A rises at 1 ns and falls at 3 ns
vbuf_a buf_a_source 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xbuf_a_driver buf_a_source buf_a driver
xbuf buf_a buf_x 0 0 vpwr vpwr gals12t__buf_2
xbuf_x_load buf_x standard_load
