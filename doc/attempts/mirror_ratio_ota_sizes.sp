fold_mirror at the OTA's sizes, ratio over the OTA's folding-node range, and load_mirror from 0.5 V to 2.5 V below VDD

.include $ROOT/sizing/sizes.spice

.param vdd=3.0
.param iunit=5u
.param reference_fingers=1
.param fold_low=0.175
.param fold_high=0.365
.param load_low=0.5
.param load_high=2.5
.param load_current={(13 - 20 / 2) * iunit}
Vsupply vdd 0 {vdd}
Vsweep sweep 0 0.5
Bfold_swing fold_drive 0 V = {fold_low} + ({fold_high} - {fold_low}) * v(sweep)
Bload_swing load_swing 0 V = {load_low} + ({load_high} - {load_low}) * v(sweep)
Ifold_reference vdd fold_in {reference_fingers * iunit}
Xfold fold_in fold_a fold_b fold_source_ref fold_source_a fold_source_b 0 fold_mirror
Vfold_a fold_drive fold_a 0
Vfold_b fold_drive fold_b 0
XRfold_ref 0 fold_source_ref 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
+ mult={reference_fingers} m={reference_fingers}
XRfold_a0 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a1 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a2 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a3 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a4 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a5 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a6 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a7 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a8 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a9 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a10 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a11 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_a12 0 fold_source_a 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b0 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b1 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b2 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b3 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b4 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b5 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b6 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b7 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b8 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b9 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b10 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b11 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
XRfold_b12 0 fold_source_b 0 sky130_fd_pr__res_xhigh_po W={degeneration_resistor_w} L={degeneration_resistor_l}
Iload_bias load_cascode 0 {iunit}
Xload_bias load_cascode load_cascode load_top vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=1
XRload_top load_top vdd 0 sky130_fd_pr__res_xhigh_po W={top_resistor_w} L={top_resistor_l}
Iload_reference load_in 0 {load_current}
Xload load_in load_out load_cascode vdd vdd load_mirror
Vload load_out load_drive 0
Eload load_drive vdd load_swing 0 -1
Bfold_a fold_error_a 0 V = i(Vfold_a) * {100 / (13 * iunit)} - 100
Bfold_b fold_error_b 0 V = i(Vfold_b) * {100 / (13 * iunit)} - 100
Bfold_worse fold_worse 0 V = abs(v(fold_error_a)) > abs(v(fold_error_b)) ? v(fold_error_a) : v(fold_error_b)
Bload load_error 0 V = i(Vload) * {100 / load_current} - 100
.dc Vsweep 0 1 0.01
.meas dc fold_error_pct max par('abs(v(fold_worse))')
.meas dc load_error_pct max par('abs(v(load_error))')
.meas dc fold_highest_pct max v(fold_worse)
.meas dc fold_lowest_pct min v(fold_worse)
.meas dc fold_signed_pct param='abs(fold_highest_pct) > abs(fold_lowest_pct) ? fold_highest_pct : fold_lowest_pct'
.meas dc load_highest_pct max v(load_error)
.meas dc load_lowest_pct min v(load_error)
.meas dc load_signed_pct param='abs(load_highest_pct) > abs(load_lowest_pct) ? load_highest_pct : load_lowest_pct'
.meas dc fold_mid_pct find v(fold_worse) at=0.5
.meas dc load_mid_pct find v(load_error) at=0.5
.param vdd=3.0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.end
