column::new_cell capacitors
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2 nx 2}]
set top capacitors
