layout_case::rows_cell switch_same_gate ptap {
    {n 2 1 2 {{on in out}}}
    {p 2 1 2 {{on in out}}}
}
set top switch_same_gate
