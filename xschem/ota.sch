v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inm}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MREF
W=5
L=4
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
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MBIASN
W=5
L=4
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
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MBIASC
W=5
L=4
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
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MSREF
W=12
L=4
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
C {lab_pin.sym} 220 170 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 200 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 230 0 1 {name=l15 sig_type=std_logic lab=sink_reference}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 220 300 0 0 {name=RDREF
W=1.41
L=14.890
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=sink_reference}
C {lab_pin.sym} 220 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNREP[1:0]
W=20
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
C {lab_pin.sym} 420 170 0 1 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 380 200 0 1 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 230 0 1 {name=l22 sig_type=std_logic lab=fold_replica}
C {lab_pin.sym} 420 200 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 420 300 0 0 {name=RFOLD
W=1.41
L=35.114
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 270 0 1 {name=l24 sig_type=std_logic lab=fold_replica}
C {lab_pin.sym} 420 330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MSBIAS
W=12
L=4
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
C {lab_pin.sym} 620 170 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 200 0 1 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 620 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 620 300 0 0 {name=RDBIAS
W=1.41
L=14.890
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 270 0 1 {name=l31 sig_type=std_logic lab=sink_bias}
C {lab_pin.sym} 620 330 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MQREP
W=20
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
C {lab_pin.sym} 620 30 0 1 {name=l34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 0 0 1 {name=l35 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 -30 0 1 {name=l36 sig_type=std_logic lab=top_replica}
C {lab_pin.sym} 620 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po.sym} 620 -100 0 0 {name=RTOP
W=1.41
L=33.766
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 620 -130 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l39 sig_type=std_logic lab=top_replica}
C {lab_pin.sym} 600 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MTAIL[19:0]
W=5
L=4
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
C {lab_pin.sym} 920 30 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 0 0 1 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 150 0 0 {name=MPA[31:0]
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
C {lab_pin.sym} 820 180 0 1 {name=l45 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 780 150 0 1 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 120 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 150 0 1 {name=l48 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 150 0 0 {name=MPB[31:0]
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
C {lab_pin.sym} 1020 180 0 1 {name=l49 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 980 150 0 1 {name=l50 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1020 120 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 150 0 1 {name=l52 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MSA[12:0]
W=12
L=4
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
C {lab_pin.sym} 820 370 0 1 {name=l53 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 780 400 0 1 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l55 sig_type=std_logic lab=sink_a}
C {lab_pin.sym} 820 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 820 500 0 0 {name=RDA[12:0]
W=1.41
L=14.890
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 820 470 0 1 {name=l57 sig_type=std_logic lab=sink_a}
C {lab_pin.sym} 820 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MSB[12:0]
W=12
L=4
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
C {lab_pin.sym} 1020 370 0 1 {name=l60 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 980 400 0 1 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 430 0 1 {name=l62 sig_type=std_logic lab=sink_b}
C {lab_pin.sym} 1020 400 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1020 500 0 0 {name=RDB[12:0]
W=1.41
L=14.890
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1020 470 0 1 {name=l64 sig_type=std_logic lab=sink_b}
C {lab_pin.sym} 1020 530 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 500 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MGA
W=4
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
C {lab_pin.sym} 1220 370 0 1 {name=l67 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1180 400 0 1 {name=l68 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1220 430 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MGB
W=4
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
C {lab_pin.sym} 1420 370 0 1 {name=l71 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1380 400 0 1 {name=l72 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1420 430 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNA[5:0]
W=20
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
C {lab_pin.sym} 1220 170 0 1 {name=l75 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 200 0 1 {name=l76 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 230 0 1 {name=l77 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1220 200 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=MNB[5:0]
W=20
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
C {lab_pin.sym} 1420 170 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 200 0 1 {name=l80 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 230 0 1 {name=l81 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1420 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MQA[2:0]
W=20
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
C {lab_pin.sym} 1220 30 0 1 {name=l83 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1180 0 0 1 {name=l84 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -30 0 1 {name=l85 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 1220 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MQB[2:0]
W=20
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
C {lab_pin.sym} 1420 30 0 1 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 0 0 1 {name=l88 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1420 -30 0 1 {name=l89 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1420 0 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MOA[2:0]
W=10
L=2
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
C {lab_pin.sym} 1220 -120 0 1 {name=l91 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 1180 -150 0 1 {name=l92 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -180 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -150 0 0 {name=MOB[2:0]
W=10
L=2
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
C {lab_pin.sym} 1420 -120 0 1 {name=l95 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1380 -150 0 1 {name=l96 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 -180 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -150 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CCOMP[3:0]
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 230 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Written by xschem/from_sizes.tcl from sizing/sizes.spice. Change the sizes file or the script, not this file.} -400 -120 0 0 0.3 0.3 {}
