layout_case::rows_cell mirror_no_diode ptap {
    {n 3 1 2 {dummy {bias source out_a} {bias source out_b} dummy}}
}
set top mirror_no_diode
