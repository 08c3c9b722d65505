# The left end island has source and drain on one net, but its gate is on gate_a.
set a {gate_a source drain_a}
set b {gate_b source drain_b}
layout_case::rows_cell pair_untied_end nwell [list \
    [list p 3 1 2 [list {gate_a source source} $a $b $b $a dummy]] \
    [list p 3 1 2 [list dummy $b $a $a $b dummy]]] 1
set top pair_untied_end
