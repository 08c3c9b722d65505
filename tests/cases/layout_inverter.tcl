layout_case::rows_cell inverter ptap {
    {n 2 1 2 {{in vss out}}}
    {p 2 1 2 {{in vdd out}}}
}
set top inverter
