set a {gate_a source drain_a}
set b {gate_b source drain_b}
layout_case::rows_cell pair_no_right_dummy nwell [list \
    [list p 3 1 2 [list dummy $a $b $b $a]] \
    [list p 3 1 2 [list dummy $b $a $a $b]]] 1
set top pair_no_right_dummy
