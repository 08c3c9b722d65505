v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN[1:0]
W=3.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 0 {name=MP[1:0]
W=5
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MND
W=3.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 160 0 0 {name=MPD
W=5
L=0.5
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=off}
C {lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 30 0 1 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 130 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 160 0 0 {name=l10 sig_type=std_logic lab=off}
C {lab_pin.sym} 20 160 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 130 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 160 0 0 {name=l14 sig_type=std_logic lab=on}
C {lab_pin.sym} 260 160 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 190 0 1 {name=l16 sig_type=std_logic lab=out}
C {iopin.sym} -240 -60 0 0 {name=p1 lab=in}
C {iopin.sym} -240 -20 0 0 {name=p2 lab=out}
C {ipin.sym} -240 20 0 0 {name=p3 lab=on}
C {ipin.sym} -240 60 0 0 {name=p4 lab=off}
C {iopin.sym} -240 100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -240 140 0 0 {name=p6 lab=vss}
