layout_case::rows_cell nwell_ring_closed nwell {{p 2 1 2 {{gate source drain}}}}
set top nwell_ring_closed
