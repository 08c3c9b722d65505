layout_case::rows_cell mirror_no_right_dummy ptap {
    {n 4 1 2 {dummy {in source mid_ref} {in source mid_out} dummy}}
    {n 4 1 2 {dummy {cascode mid_ref in} {cascode mid_out out}}}
}
set top mirror_no_right_dummy
