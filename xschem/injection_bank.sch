v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -100 700 -100 {lab=top}
N 0 -100 0 -30 {lab=top}
N 0 30 0 100 {lab=bottom0}
N 100 -100 100 -30 {lab=top}
N 100 30 100 100 {lab=bottom1}
N 200 -100 200 -30 {lab=top}
N 200 30 200 100 {lab=bottom2}
N 300 -100 300 -30 {lab=top}
N 300 30 300 100 {lab=bottom3}
N 400 -100 400 -30 {lab=top}
N 400 30 400 100 {lab=bottom4}
N 500 -100 500 -30 {lab=top}
N 500 30 500 100 {lab=bottom5}
N 600 -100 600 -30 {lab=top}
N 600 30 600 100 {lab=bottom6}
N 700 -100 700 -30 {lab=top}
N 700 30 700 100 {lab=bottom7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1[1:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2[3:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C3[7:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C4[15:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C5[31:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C6[63:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C7[127:0]
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=top}
C {iopin.sym} 0 100 1 0 {name=p2 lab=bottom0}
C {iopin.sym} 100 100 1 0 {name=p3 lab=bottom1}
C {iopin.sym} 200 100 1 0 {name=p4 lab=bottom2}
C {iopin.sym} 300 100 1 0 {name=p5 lab=bottom3}
C {iopin.sym} 400 100 1 0 {name=p6 lab=bottom4}
C {iopin.sym} 500 100 1 0 {name=p7 lab=bottom5}
C {iopin.sym} 600 100 1 0 {name=p8 lab=bottom6}
C {iopin.sym} 700 100 1 0 {name=p9 lab=bottom7}
C {iopin.sym} -100 100 0 1 {name=p10 lab=shield}
