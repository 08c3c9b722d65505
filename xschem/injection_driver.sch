v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=bottom}
C {ipin.sym} -400 80 0 0 {name=p2 lab=select}
C {ipin.sym} -400 120 0 0 {name=p3 lab=select_b}
C {ipin.sym} -400 160 0 0 {name=p4 lab=inject}
C {ipin.sym} -400 200 0 0 {name=p5 lab=inject_b}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vinj}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSELECT
W=2
L=0.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=step}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=select}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MSTEP
W=2
L=0.5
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
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=step}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=inject}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MREST
W=2
L=0.5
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
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MUNUSED
W=2
L=0.5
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
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=select_b}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
