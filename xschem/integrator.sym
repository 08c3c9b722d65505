v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -380 80 -380 {}
L 4 80 -380 80 380 {}
L 4 -80 380 80 380 {}
L 4 -80 -380 -80 380 {}
L 4 -100 -340 -80 -340 {}
L 4 -100 -300 -80 -300 {}
L 4 -100 -260 -80 -260 {}
L 4 -100 -220 -80 -220 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 -100 220 -80 220 {}
L 4 -100 260 -80 260 {}
L 4 -100 300 -80 300 {}
L 4 80 -340 100 -340 {}
L 4 80 -300 100 -300 {}
L 4 80 -260 100 -260 {}
L 4 80 -220 100 -220 {}
L 4 80 -180 100 -180 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
L 4 80 180 100 180 {}
L 4 80 220 100 220 {}
L 4 80 260 100 260 {}
L 4 80 300 100 300 {}
L 4 80 340 100 340 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=sum dir=inout}
B 5 -102.5 -302.5 -97.5 -297.5 {name=out dir=inout}
B 5 -102.5 -262.5 -97.5 -257.5 {name=vref dir=inout}
B 5 -102.5 -222.5 -97.5 -217.5 {name=vinj dir=inout}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ibias dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=reset dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=reset_b dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inject dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inject_b dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=feedback0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=feedback1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=feedback2 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=feedback3 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=feedback0_b dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=feedback1_b dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=feedback2_b dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=feedback3_b dir=in}
B 5 97.5 -342.5 102.5 -337.5 {name=injection0 dir=in}
B 5 97.5 -302.5 102.5 -297.5 {name=injection1 dir=in}
B 5 97.5 -262.5 102.5 -257.5 {name=injection2 dir=in}
B 5 97.5 -222.5 102.5 -217.5 {name=injection3 dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=injection4 dir=in}
B 5 97.5 -142.5 102.5 -137.5 {name=injection5 dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=injection6 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=injection7 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=injection0_b dir=in}
B 5 97.5 17.5 102.5 22.5 {name=injection1_b dir=in}
B 5 97.5 57.5 102.5 62.5 {name=injection2_b dir=in}
B 5 97.5 97.5 102.5 102.5 {name=injection3_b dir=in}
B 5 97.5 137.5 102.5 142.5 {name=injection4_b dir=in}
B 5 97.5 177.5 102.5 182.5 {name=injection5_b dir=in}
B 5 97.5 217.5 102.5 222.5 {name=injection6_b dir=in}
B 5 97.5 257.5 102.5 262.5 {name=injection7_b dir=in}
B 5 97.5 297.5 102.5 302.5 {name=vdd dir=inout}
B 5 97.5 337.5 102.5 342.5 {name=vss dir=inout}
T {sum} -75 -340 0 0 0.2 0.2 {vcenter=true}
T {out} -75 -300 0 0 0.2 0.2 {vcenter=true}
T {vref} -75 -260 0 0 0.2 0.2 {vcenter=true}
T {vinj} -75 -220 0 0 0.2 0.2 {vcenter=true}
T {ibias} -75 -180 0 0 0.2 0.2 {vcenter=true}
T {reset} -75 -140 0 0 0.2 0.2 {vcenter=true}
T {reset_b} -75 -100 0 0 0.2 0.2 {vcenter=true}
T {inject} -75 -60 0 0 0.2 0.2 {vcenter=true}
T {inject_b} -75 -20 0 0 0.2 0.2 {vcenter=true}
T {feedback0} -75 20 0 0 0.2 0.2 {vcenter=true}
T {feedback1} -75 60 0 0 0.2 0.2 {vcenter=true}
T {feedback2} -75 100 0 0 0.2 0.2 {vcenter=true}
T {feedback3} -75 140 0 0 0.2 0.2 {vcenter=true}
T {feedback0_b} -75 180 0 0 0.2 0.2 {vcenter=true}
T {feedback1_b} -75 220 0 0 0.2 0.2 {vcenter=true}
T {feedback2_b} -75 260 0 0 0.2 0.2 {vcenter=true}
T {feedback3_b} -75 300 0 0 0.2 0.2 {vcenter=true}
T {injection0} 75 -340 0 1 0.2 0.2 {vcenter=true}
T {injection1} 75 -300 0 1 0.2 0.2 {vcenter=true}
T {injection2} 75 -260 0 1 0.2 0.2 {vcenter=true}
T {injection3} 75 -220 0 1 0.2 0.2 {vcenter=true}
T {injection4} 75 -180 0 1 0.2 0.2 {vcenter=true}
T {injection5} 75 -140 0 1 0.2 0.2 {vcenter=true}
T {injection6} 75 -100 0 1 0.2 0.2 {vcenter=true}
T {injection7} 75 -60 0 1 0.2 0.2 {vcenter=true}
T {injection0_b} 75 -20 0 1 0.2 0.2 {vcenter=true}
T {injection1_b} 75 20 0 1 0.2 0.2 {vcenter=true}
T {injection2_b} 75 60 0 1 0.2 0.2 {vcenter=true}
T {injection3_b} 75 100 0 1 0.2 0.2 {vcenter=true}
T {injection4_b} 75 140 0 1 0.2 0.2 {vcenter=true}
T {injection5_b} 75 180 0 1 0.2 0.2 {vcenter=true}
T {injection6_b} 75 220 0 1 0.2 0.2 {vcenter=true}
T {injection7_b} 75 260 0 1 0.2 0.2 {vcenter=true}
T {vdd} 75 300 0 1 0.2 0.2 {vcenter=true}
T {vss} 75 340 0 1 0.2 0.2 {vcenter=true}
T {@name} 0 -416 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -402 0 0 0.25 0.25 {hcenter=true}
