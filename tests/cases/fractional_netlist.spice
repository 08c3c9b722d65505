.subckt fractional gate drain source body
XM1 drain gate source body sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m=1.5
.ends
