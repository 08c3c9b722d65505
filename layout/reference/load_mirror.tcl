set devices [column::read_netlist build/xschem/load_mirror.spice]
set unit_fingers 1
column::check_mirror_devices $devices {MREF MOUT} {MCREF MCOUT}
set ratio {}
foreach name {MREF MOUT} {
    lappend ratio [column::unit_count [dict get $devices $name] $unit_fingers]
}
set reference [dict get $devices MREF]
set core [column::mirror load_mirror_core [dict create type p \
    w [column::finger_width $reference] l [dict get $reference l] \
    cascode_l [dict get $devices MCREF l] nf $unit_fingers ratio $ratio rows 4 cascode_rows 2 outputs {out}]]
column::reference_cell load_mirror $core nwell {in out cascode source}
