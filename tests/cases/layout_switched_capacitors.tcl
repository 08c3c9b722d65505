set switch [column::tgate switched_capacitors_switch {dummies 0}]
column::new_cell switched_capacitors_unit
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
column::new_cell switched_capacitors
column::place switched_capacitors_switch 0 0
column::place switched_capacitors_unit [expr {[dict get $switch width] + 5.0}] 5.0
set top switched_capacitors
