v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -80 0 -20 0 {}
N 20 -60 20 -30 {}
N 20 -60 140 -60 {}
N 20 0 140 0 {}
N 20 30 20 60 {}
N 20 60 140 60 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1[1:0]
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -80 0 0 0 {name=p1 lab=gate}
C {iopin.sym} 140 -60 0 0 {name=p2 lab=drain}
C {iopin.sym} 140 0 0 0 {name=p3 lab=body}
C {iopin.sym} 140 60 0 0 {name=p4 lab=source}
