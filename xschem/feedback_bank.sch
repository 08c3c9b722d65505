v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C0
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 -430 0 1 {name=l7 lab=top0}
C {lab_pin.sym} 0 -370 0 1 {name=l8 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1[1:0]
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 200 -430 0 1 {name=l10 lab=top1}
C {lab_pin.sym} 200 -370 0 1 {name=l11 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C2[3:0]
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 400 -430 0 1 {name=l13 lab=top2}
C {lab_pin.sym} 400 -370 0 1 {name=l14 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C3[7:0]
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 600 -430 0 1 {name=l16 lab=top3}
C {lab_pin.sym} 600 -370 0 1 {name=l17 lab=bottom3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSUM_N0[1:0]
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
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=top0}
C {lab_pin.sym} 20 30 0 1 {name=l20 lab=sum}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=code0}
C {lab_pin.sym} 20 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MSUM_P0[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l24 lab=sum}
C {lab_pin.sym} 220 30 0 1 {name=l25 lab=top0}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=code0_b}
C {lab_pin.sym} 220 0 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MSUM_N1[1:0]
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
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=top1}
C {lab_pin.sym} 420 30 0 1 {name=l30 lab=sum}
C {lab_pin.sym} 380 0 0 0 {name=l31 lab=code1}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MSUM_P1[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l34 lab=sum}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=top1}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=code1_b}
C {lab_pin.sym} 620 0 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MSUM_N2[1:0]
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
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=top2}
C {lab_pin.sym} 820 30 0 1 {name=l40 lab=sum}
C {lab_pin.sym} 780 0 0 0 {name=l41 lab=code2}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MSUM_P2[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l44 lab=sum}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=top2}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=code2_b}
C {lab_pin.sym} 1020 0 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MSUM_N3[1:0]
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
C {lab_pin.sym} 1220 -30 0 1 {name=l49 lab=top3}
C {lab_pin.sym} 1220 30 0 1 {name=l50 lab=sum}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=code3}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MSUM_P3[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l54 lab=sum}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=top3}
C {lab_pin.sym} 1380 0 0 0 {name=l56 lab=code3_b}
C {lab_pin.sym} 1420 0 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MTOP_VREF_N0[1:0]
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
C {lab_pin.sym} 20 170 0 1 {name=l59 lab=top0}
C {lab_pin.sym} 20 230 0 1 {name=l60 lab=vref}
C {lab_pin.sym} -20 200 0 0 {name=l61 lab=code0_b}
C {lab_pin.sym} 20 200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MTOP_VREF_P0[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 1 {name=l64 lab=vref}
C {lab_pin.sym} 220 230 0 1 {name=l65 lab=top0}
C {lab_pin.sym} 180 200 0 0 {name=l66 lab=code0}
C {lab_pin.sym} 220 200 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MTOP_VREF_N1[1:0]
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
C {lab_pin.sym} 420 170 0 1 {name=l69 lab=top1}
C {lab_pin.sym} 420 230 0 1 {name=l70 lab=vref}
C {lab_pin.sym} 380 200 0 0 {name=l71 lab=code1_b}
C {lab_pin.sym} 420 200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MTOP_VREF_P1[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 1 {name=l74 lab=vref}
C {lab_pin.sym} 620 230 0 1 {name=l75 lab=top1}
C {lab_pin.sym} 580 200 0 0 {name=l76 lab=code1}
C {lab_pin.sym} 620 200 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MTOP_VREF_N2[1:0]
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
C {lab_pin.sym} 820 170 0 1 {name=l79 lab=top2}
C {lab_pin.sym} 820 230 0 1 {name=l80 lab=vref}
C {lab_pin.sym} 780 200 0 0 {name=l81 lab=code2_b}
C {lab_pin.sym} 820 200 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MTOP_VREF_P2[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l84 lab=vref}
C {lab_pin.sym} 1020 230 0 1 {name=l85 lab=top2}
C {lab_pin.sym} 980 200 0 0 {name=l86 lab=code2}
C {lab_pin.sym} 1020 200 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MTOP_VREF_N3[1:0]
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
C {lab_pin.sym} 1220 170 0 1 {name=l89 lab=top3}
C {lab_pin.sym} 1220 230 0 1 {name=l90 lab=vref}
C {lab_pin.sym} 1180 200 0 0 {name=l91 lab=code3_b}
C {lab_pin.sym} 1220 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 200 0 0 {name=MTOP_VREF_P3[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 1 {name=l94 lab=vref}
C {lab_pin.sym} 1420 230 0 1 {name=l95 lab=top3}
C {lab_pin.sym} 1380 200 0 0 {name=l96 lab=code3}
C {lab_pin.sym} 1420 200 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MOUT_N0[1:0]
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
C {lab_pin.sym} 20 370 0 1 {name=l99 lab=bottom0}
C {lab_pin.sym} 20 430 0 1 {name=l100 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l101 lab=code0}
C {lab_pin.sym} 20 400 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MOUT_P0[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 1 {name=l104 lab=out}
C {lab_pin.sym} 220 430 0 1 {name=l105 lab=bottom0}
C {lab_pin.sym} 180 400 0 0 {name=l106 lab=code0_b}
C {lab_pin.sym} 220 400 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MOUT_N1[1:0]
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
C {lab_pin.sym} 420 370 0 1 {name=l109 lab=bottom1}
C {lab_pin.sym} 420 430 0 1 {name=l110 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l111 lab=code1}
C {lab_pin.sym} 420 400 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MOUT_P1[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l114 lab=out}
C {lab_pin.sym} 620 430 0 1 {name=l115 lab=bottom1}
C {lab_pin.sym} 580 400 0 0 {name=l116 lab=code1_b}
C {lab_pin.sym} 620 400 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MOUT_N2[1:0]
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
C {lab_pin.sym} 820 370 0 1 {name=l119 lab=bottom2}
C {lab_pin.sym} 820 430 0 1 {name=l120 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=l121 lab=code2}
C {lab_pin.sym} 820 400 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MOUT_P2[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 1 {name=l124 lab=out}
C {lab_pin.sym} 1020 430 0 1 {name=l125 lab=bottom2}
C {lab_pin.sym} 980 400 0 0 {name=l126 lab=code2_b}
C {lab_pin.sym} 1020 400 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MOUT_N3[1:0]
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
C {lab_pin.sym} 1220 370 0 1 {name=l129 lab=bottom3}
C {lab_pin.sym} 1220 430 0 1 {name=l130 lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l131 lab=code3}
C {lab_pin.sym} 1220 400 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 400 0 0 {name=MOUT_P3[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 370 0 1 {name=l134 lab=out}
C {lab_pin.sym} 1420 430 0 1 {name=l135 lab=bottom3}
C {lab_pin.sym} 1380 400 0 0 {name=l136 lab=code3_b}
C {lab_pin.sym} 1420 400 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MBOTTOM_VREF_N0[1:0]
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
C {lab_pin.sym} 20 570 0 1 {name=l139 lab=bottom0}
C {lab_pin.sym} 20 630 0 1 {name=l140 lab=vref}
C {lab_pin.sym} -20 600 0 0 {name=l141 lab=code0_b}
C {lab_pin.sym} 20 600 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MBOTTOM_VREF_P0[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l144 lab=vref}
C {lab_pin.sym} 220 630 0 1 {name=l145 lab=bottom0}
C {lab_pin.sym} 180 600 0 0 {name=l146 lab=code0}
C {lab_pin.sym} 220 600 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MBOTTOM_VREF_N1[1:0]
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
C {lab_pin.sym} 420 570 0 1 {name=l149 lab=bottom1}
C {lab_pin.sym} 420 630 0 1 {name=l150 lab=vref}
C {lab_pin.sym} 380 600 0 0 {name=l151 lab=code1_b}
C {lab_pin.sym} 420 600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MBOTTOM_VREF_P1[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l154 lab=vref}
C {lab_pin.sym} 620 630 0 1 {name=l155 lab=bottom1}
C {lab_pin.sym} 580 600 0 0 {name=l156 lab=code1}
C {lab_pin.sym} 620 600 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MBOTTOM_VREF_N2[1:0]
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
C {lab_pin.sym} 820 570 0 1 {name=l159 lab=bottom2}
C {lab_pin.sym} 820 630 0 1 {name=l160 lab=vref}
C {lab_pin.sym} 780 600 0 0 {name=l161 lab=code2_b}
C {lab_pin.sym} 820 600 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=MBOTTOM_VREF_P2[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 1 {name=l164 lab=vref}
C {lab_pin.sym} 1020 630 0 1 {name=l165 lab=bottom2}
C {lab_pin.sym} 980 600 0 0 {name=l166 lab=code2}
C {lab_pin.sym} 1020 600 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MBOTTOM_VREF_N3[1:0]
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
C {lab_pin.sym} 1220 570 0 1 {name=l169 lab=bottom3}
C {lab_pin.sym} 1220 630 0 1 {name=l170 lab=vref}
C {lab_pin.sym} 1180 600 0 0 {name=l171 lab=code3_b}
C {lab_pin.sym} 1220 600 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=MBOTTOM_VREF_P3[1:0]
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 1 {name=l174 lab=vref}
C {lab_pin.sym} 1420 630 0 1 {name=l175 lab=bottom3}
C {lab_pin.sym} 1380 600 0 0 {name=l176 lab=code3}
C {lab_pin.sym} 1420 600 0 1 {name=l177 lab=vdd}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=sum}
C {iopin.sym} -400 -360 0 1 {name=p2 lab=out}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=vref}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=code0_b}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=code1_b}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=code2_b}
C {ipin.sym} -400 0 0 0 {name=p11 lab=code3_b}
C {iopin.sym} -400 40 0 1 {name=p12 lab=vdd}
C {iopin.sym} -400 80 0 1 {name=p13 lab=vss}
