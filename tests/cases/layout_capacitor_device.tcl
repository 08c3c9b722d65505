layout_case::rows_cell capacitor_device_core ptap {{n 2 1 2 {{gate source drain}}}}
column::new_cell capacitor_device_unit
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
column::new_cell capacitor_device
column::place capacitor_device_core 0 0
column::place capacitor_device_unit 15.0 0
set top capacitor_device
