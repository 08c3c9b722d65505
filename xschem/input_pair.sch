v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=gate_a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=gate_b}
C {iopin.sym} -400 80 0 0 {name=p3 lab=drain_a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=drain_b}
C {iopin.sym} -400 160 0 0 {name=p5 lab=source}
C {iopin.sym} -400 200 0 0 {name=p6 lab=body}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MA[31:0]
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=body}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB[31:0]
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
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=body}
T {Written by xschem/from_sizes.tcl from sizing/sizes.spice. Change the sizes file or the script, not this file.} -400 -120 0 0 0.3 0.3 {}
