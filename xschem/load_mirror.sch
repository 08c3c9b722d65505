v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -80 -20 -80 {}
N -20 -80 260 -80 {}
N 260 -80 260 -30 {}
N -20 -80 -20 -30 {}
N -20 30 -20 70 {}
N 260 30 260 70 {}
N 20 0 100 0 {}
N 100 0 220 0 {}
N -20 130 -20 160 {}
N -20 160 100 160 {}
N 100 0 100 160 {}
N -200 160 -20 160 {}
N 20 100 160 100 {}
N 160 100 220 100 {}
N 160 100 160 200 {}
N -200 200 160 200 {}
N 260 130 260 200 {}
N 260 200 420 200 {}
N -140 0 -20 0 {}
N -140 0 -140 50 {}
N -140 50 -140 100 {}
N -140 100 -20 100 {}
N -200 50 -140 50 {}
N 260 0 380 0 {}
N 380 0 380 50 {}
N 380 50 380 100 {}
N 260 100 380 100 {}
N 380 50 400 50 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 1 {name=MREF[5:0]
W=24
L=19.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 1 {name=MCREF[5:0]
W=24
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 0 {name=MOUT[5:0]
W=24
L=19.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 100 0 0 {name=MCOUT[5:0]
W=24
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
C {iopin.sym} -200 -80 0 1 {name=p1 lab=source}
C {lab_pin.sym} -20 50 0 0 {name=l1 sig_type=std_logic lab=mid_ref}
C {lab_pin.sym} 260 50 0 1 {name=l2 sig_type=std_logic lab=mid_out}
C {ipin.sym} -200 160 0 0 {name=p2 lab=in}
C {ipin.sym} -200 200 0 0 {name=p3 lab=cascode}
C {iopin.sym} 420 200 0 0 {name=p4 lab=out}
C {iopin.sym} -200 50 0 1 {name=p5 lab=body}
C {lab_pin.sym} 400 50 0 1 {name=l3 sig_type=std_logic lab=body}
