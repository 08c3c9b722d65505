set inner [layout_case::rows_cell ring_gap_left ptap {{n 2 1 2 {{gate source drain}}}}]
layout_case::cut ring_gap_left $inner left 0.34 {mvpsd mvpsc locali viali metal1}
set top ring_gap_left
