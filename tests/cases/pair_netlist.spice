.subckt pair gate_a gate_b drain_a drain_b source body
XMA drain_a gate_a source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=320
+ nf=32 m=1
XMB drain_b gate_b source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10
+ nf=1 m=32
.ends
