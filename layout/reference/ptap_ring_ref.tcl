set device [dict get [column::read_netlist build/xschem/ptap_ring_ref.spice] M1]
column::new_cell ptap_ring_ref_core
set drawn [column::draw_rows [list [dict create type n w [column::finger_width $device] \
    l [dict get $device l] nf [dict get $device fingers] \
    islands [list [dict create gate gate source source drain drain]]]] body]
set core [dict merge [column::draw_straps $drawn body] {cell ptap_ring_ref_core}]
column::reference_cell ptap_ring_ref $core ptap {gate drain source}
