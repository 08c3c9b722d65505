set pair [column::ringed amplifier_pair [column::diffpair amplifier_pair_core {type p w 3 l 1 fingers 4 rows 1}] nwell]
set load [column::ringed amplifier_load [column::mirror amplifier_load_core \
    {type n w 3 l 1 nf 1 ratio {1 1} cascode_rows 0 in drain_a outputs {drain_b}}] ptap]
column::new_cell amplifier
column::place amplifier_pair 0 0
column::place amplifier_load 0 [expr {[dict get $pair y_top] - [dict get $load y_bottom] + 3.0}]
set top amplifier
