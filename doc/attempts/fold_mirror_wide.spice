.subckt fold_mirror in out_a out_b source_ref source_a source_b body
XMREF in in source_ref body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[12] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[11] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[10] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[9] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[8] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[7] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[6] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[5] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[4] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[3] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[2] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[1] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMA[0] out_a in source_a body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[12] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[11] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[10] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[9] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[8] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[7] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[6] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[5] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[4] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[3] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[2] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[1] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
XMB[0] out_b in source_b body sky130_fd_pr__nfet_g5v0d10v5 L=4 W=48 nf=1 m=1
.ends
