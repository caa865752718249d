* ============================================================================
* common.sp: supply, input drivers and standard load
* ============================================================================

vpwr vpwr 0 {vdd}
.global vpwr

* Two unit inverters in series, so that the source keeps the sense of the
* pin.  The last one also drives three more unit inverters, so that the pin
* sees the edge of a stage of fanout 4 to 5, as the fit's stages do.
.subckt driver a y
xfirst a middle 0 0 vpwr vpwr unit_inverter
xlast  middle y 0 0 vpwr vpwr unit_inverter
xload1 y open1 0 0 vpwr vpwr unit_inverter
xload2 y open2 0 0 vpwr vpwr unit_inverter
xload3 y open3 0 0 vpwr vpwr unit_inverter
.ends

* Three inputs of the kit's inv_2, their outputs open
.subckt standard_load a
xload1 a 0 0 vpwr vpwr open1 sky130_fd_sc_hd__inv_2
xload2 a 0 0 vpwr vpwr open2 sky130_fd_sc_hd__inv_2
xload3 a 0 0 vpwr vpwr open3 sky130_fd_sc_hd__inv_2
.ends
