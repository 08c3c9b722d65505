set a {gate_a source drain}
set b {gate_b source drain}
layout_case::rows_cell pair_shared_drain nwell [list \
    [list p 3 1 2 [list dummy $a $b $b $a dummy]]] 1
set top pair_shared_drain
