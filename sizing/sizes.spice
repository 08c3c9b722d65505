* Device sizes of the integrator, written by sizing/sizing.tcl from
* sizing/choices.tcl. Widths and lengths in um, currents in A, settings in Ohm.
.param reference_current=5e-6
.param pair_w=10 pair_l=1
.param pmos_unit_w=5 pmos_unit_l=4
.param sink_w=12 sink_l=4
.param guard_w=4 guard_l=0.5
.param cascode_n_w=20 cascode_n_l=2
.param source_p_w=10 source_p_l=2
.param cascode_p_w=20 cascode_p_l=1
.param pair_fingers=32
.param tail_fingers=20
.param sink_fingers=13
.param guard_fingers=1
.param cascode_n_fingers=6
.param source_p_fingers=3
.param cascode_p_fingers=3
.param cascode_n_replicas=2 cascode_p_replicas=1
.param degeneration_resistor_w=1.41 degeneration_resistor_l=14.890
.param fold_resistor_w=1.41 fold_resistor_l=35.114
.param top_resistor_w=1.41 top_resistor_l=33.766
.param hold_switch_nw=3.5 hold_switch_nl=0.5 hold_switch_nfingers=2
.param hold_switch_pw=5 hold_switch_pl=0.5 hold_switch_pfingers=2
.param select_switch_nw=2 select_switch_nl=0.5 select_switch_nfingers=2
.param select_switch_pw=2 select_switch_pl=0.5 select_switch_pfingers=2
.param reset_switch_nw=3.5 reset_switch_nl=0.5 reset_switch_nfingers=2
.param reset_switch_pw=5 reset_switch_pl=0.5 reset_switch_pfingers=2
.param mux_switch_nw=1.5 mux_switch_nl=0.5 mux_switch_nfingers=1
.param mux_switch_pw=1.5 mux_switch_pl=0.5 mux_switch_pfingers=1
.param feedback_capacitor_side=15.66
.param injection_capacitor_side=2
.param compensation_capacitor_side=44
.param hold_capacitor_side=44.57
.param hold_noise_setting=200e3 hold_datasheet_setting=100e3 hold_settle_setting=25e3
