fold_mirror ratio from 0.35 V and load_mirror ratio from 0.5 V of output to 2.5 V

.param vdd=3.0
.param iunit=5u

Vsupply vdd 0 {vdd}
Vsweep sweep 0 1.5

* Each cascode gate comes from a diode-connected device fed with 5 uA. Its size keeps the
* mirror devices at least 0.06 V above vdsat at the low end of each sweep at every corner,
* and leaves the rest of the headroom to the cascodes.

* fold_mirror 2:16:16, both outputs swept together against ground
Ifold_reference vdd fold_in {iunit}
Ifold_bias vdd fold_cascode {iunit}
Xfold_bias fold_cascode fold_cascode 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
Xfold fold_in fold_a fold_b fold_cascode 0 0 fold_mirror
Vfold_a sweep fold_a 0
Vfold_b sweep fold_b 0

* load_mirror 6:6, output swept against VDD
Iload_reference load_in 0 {2 * iunit}
Iload_bias load_cascode 0 {iunit}
Xload_bias load_cascode load_cascode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 nf=1
Xload load_in load_out load_cascode vdd vdd load_mirror
Vload load_out load_drive 0
Eload load_drive vdd sweep 0 -1

* errors in percent of the ideal output current
Bfold_a fold_error_a 0 V = i(Vfold_a) * {100 / (8 * iunit)} - 100
Bfold_b fold_error_b 0 V = i(Vfold_b) * {100 / (8 * iunit)} - 100
Bfold_worse fold_worse 0 V = abs(v(fold_error_a)) > abs(v(fold_error_b)) ? v(fold_error_a) : v(fold_error_b)
Bload load_error 0 V = i(Vload) * {100 / (2 * iunit)} - 100

* The folding nodes of the OTA sit near 0.4 V, and 0.35 V is the lowest level
* that the OTA may give them. The load output keeps 0.5 V to 2.5 V.
.dc Vsweep 0.35 2.5 0.01
.meas dc fold_error_pct max par('abs(v(fold_worse))')
.meas dc load_error_pct max par('abs(v(load_error))') from=0.5 to=2.5

* signed error of larger magnitude, for the mismatch rows
.meas dc fold_highest_pct max v(fold_worse)
.meas dc fold_lowest_pct min v(fold_worse)
.meas dc fold_signed_pct param='abs(fold_highest_pct) > abs(fold_lowest_pct) ? fold_highest_pct : fold_lowest_pct'
.meas dc load_highest_pct max v(load_error) from=0.5 to=2.5
.meas dc load_lowest_pct min v(load_error) from=0.5 to=2.5
.meas dc load_signed_pct param='abs(load_highest_pct) > abs(load_lowest_pct) ? load_highest_pct : load_lowest_pct'

.meas dc fold_mid_pct find v(fold_worse) at=1.5
.meas dc load_mid_pct find v(load_error) at=1.5
.end
