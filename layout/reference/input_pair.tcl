set devices [column::read_netlist build/xschem/input_pair.spice]
set a [dict get $devices MA]
set b [dict get $devices MB]
foreach key {w l fingers} {
    if {[dict get $a $key] != [dict get $b $key]} {
        error "input pair halves differ in $key"
    }
}
set core [column::diffpair input_pair_core [dict create type p \
    w [column::finger_width $a] l [dict get $a l] fingers [dict get $a fingers] rows 4]]
column::reference_cell input_pair $core nwell {gate_a gate_b drain_a drain_b source}
