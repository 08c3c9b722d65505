set devices [column::read_netlist build/xschem/fold_mirror.spice]
set unit_fingers 1
column::check_mirror_devices $devices {MREF MA MB} {MCREF MCA MCB}
set ratio {}
foreach name {MREF MA MB} {
    lappend ratio [column::unit_count [dict get $devices $name] $unit_fingers]
}
set reference [dict get $devices MREF]
set core [column::mirror fold_mirror_core [dict create type n \
    w [column::finger_width $reference] l [dict get $reference l] \
    cascode_l [dict get $devices MCREF l] nf $unit_fingers ratio $ratio rows 6 cascode_rows 2 outputs {out_a out_b}]]
column::reference_cell fold_mirror $core ptap {in out_a out_b cascode source}
