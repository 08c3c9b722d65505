.subckt pair gate_a gate_b drain_a drain_b source body
XMA[1] drain_a gate_a source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
XMA[0] drain_a gate_a source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
XMB[0] drain_b gate_b source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
XMB[1] drain_b gate_b source body sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1
.ends

.subckt ota inp inm out vdd vss ibias
*.PININFO inp:I inm:I out:O vdd:B vss:B ibias:B
XTAIL[0] tail ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=5 nf=1 m=1
xpair inp inm fold_a fold_b tail tail pair
XSINK_A[0] fold_a vbn sink_a vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=12 nf=1 m=1
XSINK_B[0] fold_b vbn sink_b vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=12 nf=1 m=1
XR_A[1] sink_a vss vss sky130_fd_pr__res_xhigh_po W=1.41 L=14.89 mult=1 m=1
XR_A[0] vss sink_a vss sky130_fd_pr__res_xhigh_po W=1.41 L=14.89 mult=1 m=1
XR_B sink_b vss vss sky130_fd_pr__res_xhigh_po W=1.41
+ L=14.89 mult=1 m=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1 m=1
.ends
