* devices and no wiring capacitance
.subckt empty a b x
X0 a x b x sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
