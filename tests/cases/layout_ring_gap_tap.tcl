set inner [layout_case::rows_cell ring_gap_tap nwell {{p 2 1 2 {{gate source drain}}}}]
layout_case::cut ring_gap_tap $inner top 0.01 {mvnsd mvnsc} {locali}
set top ring_gap_tap
