layout_case::rows_cell two_devices ptap {
    {n 3 1 2 {{gate_a source_a drain_a} {gate_b source_b drain_b}}}
}
set top two_devices
