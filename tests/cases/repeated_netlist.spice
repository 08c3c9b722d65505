.subckt pair gate_a drain_a source body
XMA drain_a gate_a source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
XMA drain_a gate_a source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
.ends
