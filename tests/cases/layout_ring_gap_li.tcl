set inner [layout_case::rows_cell ring_gap_li ptap {{n 2 1 2 {{gate source drain}}}}]
layout_case::cut ring_gap_li $inner bottom 0.01 {mvpsc viali locali} {mvpsd metal1}
set top ring_gap_li
