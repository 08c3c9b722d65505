layout_case::rows_cell ring_closed ptap {{n 2 1 2 {{gate source drain}}}}
set top ring_closed
