set inner [layout_case::rows_cell nwell_ring_gap_bottom nwell {{p 2 1 2 {{gate source drain}}}}]
layout_case::cut nwell_ring_gap_bottom $inner bottom 0.34 {mvnsd mvnsc locali viali metal1}
set top nwell_ring_gap_bottom
