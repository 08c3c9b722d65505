set a {gate_a source drain_a}
set b {gate_b source drain_b}
layout_case::rows_cell pair_dummies nwell [list \
    [list p 3 1 2 [list dummy $a $b $b $a dummy]] \
    [list p 3 1 2 [list dummy $b $a $a $b dummy]]] 1
set top pair_dummies
