fold_mirror and load_mirror ratio at 1.5 V by a separate operating point, tt, 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/xschem/fold_mirror.spice
.include ../../build/xschem/load_mirror.spice

Vsupply vdd 0 3.0

Ifold_reference vdd fold_in 5u
Ifold_bias vdd fold_cascode 5u
Xfold_bias fold_cascode fold_cascode 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1
Xfold fold_in fold_a fold_b fold_cascode 0 0 fold_mirror
Vfold_a fold_a 0 1.5
Vfold_b fold_b 0 1.5

Iload_reference load_in 0 10u
Iload_bias load_cascode 0 5u
Xload_bias load_cascode load_cascode vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=8 nf=1
Xload load_in load_out load_cascode vdd vdd load_mirror
Vload vdd load_out 1.5

.control
set num_threads=1
op
* both sources take the output current in at their negative terminal
let fold_a_ua = -1e6 * i(vfold_a)
let fold_b_ua = -1e6 * i(vfold_b)
let load_ua = -1e6 * i(vload)
let fold_a_pct = 100 * (fold_a_ua / 40 - 1)
let fold_b_pct = 100 * (fold_b_ua / 40 - 1)
let load_pct = 100 * (load_ua / 10 - 1)
print fold_a_ua fold_b_ua load_ua fold_a_pct fold_b_pct load_pct
quit 0
.endc
.end
