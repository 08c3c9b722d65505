.subckt garbled gate drain source body
XM1 drain gate source body sky130_fd_pr__nfet_g5v0d10v5 L=1 W= nf=2
.ends
