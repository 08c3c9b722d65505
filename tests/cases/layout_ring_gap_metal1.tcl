set inner [layout_case::rows_cell ring_gap_metal1 nwell {{p 2 1 2 {{gate source drain}}}}]
layout_case::cut ring_gap_metal1 $inner right 0.01 {viali metal1} {locali}
set top ring_gap_metal1
