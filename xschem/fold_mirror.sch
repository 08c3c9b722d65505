v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 80 -20 80 {}
N -20 80 260 80 {}
N 260 80 580 80 {}
N 580 30 580 80 {}
N -20 30 -20 80 {}
N 260 30 260 80 {}
N -20 -70 -20 -30 {}
N 260 -70 260 -30 {}
N 580 -70 580 -30 {}
N 20 0 100 0 {}
N 100 0 220 0 {}
N -20 -160 -20 -130 {}
N -20 -160 100 -160 {}
N 100 -160 100 0 {}
N -200 -160 -20 -160 {}
N 20 -100 160 -100 {}
N 160 -100 220 -100 {}
N 160 -200 160 -100 {}
N -200 -200 160 -200 {}
N 520 0 540 0 {}
N 520 -100 540 -100 {}
N 260 -240 260 -130 {}
N 260 -240 740 -240 {}
N 580 -200 580 -130 {}
N 580 -200 740 -200 {}
N -140 0 -20 0 {}
N -140 -50 -140 0 {}
N -140 -100 -140 -50 {}
N -140 -100 -20 -100 {}
N -200 -50 -140 -50 {}
N 260 0 380 0 {}
N 380 -50 380 0 {}
N 380 -100 380 -50 {}
N 260 -100 380 -100 {}
N 380 -50 400 -50 {}
N 580 0 700 0 {}
N 700 -50 700 0 {}
N 700 -100 700 -50 {}
N 580 -100 700 -100 {}
N 700 -50 720 -50 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 1 {name=MREF[1:0]
W=24
L=11.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 1 {name=MCREF[1:0]
W=24
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=MA[15:0]
W=24
L=11.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -100 0 0 {name=MCA[15:0]
W=24
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=MB[15:0]
W=24
L=11.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -100 0 0 {name=MCB[15:0]
W=24
L=2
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
C {iopin.sym} -200 80 0 1 {name=p1 lab=source}
C {lab_pin.sym} -20 -50 0 0 {name=l1 sig_type=std_logic lab=mid_ref}
C {lab_pin.sym} 260 -50 0 1 {name=l2 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 580 -50 0 1 {name=l3 sig_type=std_logic lab=mid_b}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=in}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=cascode}
C {lab_pin.sym} 520 0 0 0 {name=l4 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -100 0 0 {name=l5 sig_type=std_logic lab=cascode}
C {iopin.sym} 740 -240 0 0 {name=p4 lab=out_a}
C {iopin.sym} 740 -200 0 0 {name=p5 lab=out_b}
C {iopin.sym} -200 -50 0 1 {name=p6 lab=body}
C {lab_pin.sym} 400 -50 0 1 {name=l6 sig_type=std_logic lab=body}
C {lab_pin.sym} 720 -50 0 1 {name=l7 sig_type=std_logic lab=body}
