column::new_cell thin_oxide
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 1 l 0.15 nf 2}]
set top thin_oxide
