v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -220 0 {}
N 220 0 300 0 {}
N -300 -80 -180 -80 {}
N -180 -80 180 -80 {}
N 180 -80 180 -30 {}
N -180 -80 -180 -30 {}
N -180 0 0 0 {}
N 0 0 180 0 {}
N 0 0 0 140 {}
N 0 140 300 140 {}
N -180 30 -180 80 {}
N -300 80 -180 80 {}
N 180 30 180 80 {}
N 180 80 300 80 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 0 0 0 {name=MA[31:0]
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 1 {name=MB[31:0]
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -300 0 0 0 {name=p1 lab=gate_a}
C {ipin.sym} 300 0 0 1 {name=p2 lab=gate_b}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=source}
C {iopin.sym} 300 140 0 0 {name=p4 lab=body}
C {iopin.sym} -300 80 0 1 {name=p5 lab=drain_a}
C {iopin.sym} 300 80 0 0 {name=p6 lab=drain_b}
