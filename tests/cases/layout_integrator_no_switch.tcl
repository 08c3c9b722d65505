set pair [column::ringed integrator_no_switch_pair [column::diffpair integrator_no_switch_pair_core {type p w 3 l 1 fingers 4 rows 1}] nwell]
set load [column::ringed integrator_no_switch_load [column::mirror integrator_no_switch_load_core \
    {type n w 3 l 1 nf 1 ratio {1 1} cascode_rows 0 in drain_a outputs {drain_b}}] ptap]
column::new_cell integrator_no_switch_capacitor
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
column::new_cell integrator_no_switch
column::place integrator_no_switch_pair 0 0
column::place integrator_no_switch_load 0 [expr {[dict get $pair y_top] - [dict get $load y_bottom] + 3.0}]
column::place integrator_no_switch_capacitor [expr {[dict get $pair half_width] + 8.0}] 5.0
set top integrator_no_switch
