v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 60 -160 60 160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 -80 120 -60 120 {}
L 4 60 -100 80 -100 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 60 100 80 100 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=sum dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=out dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vref dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=code0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=code1 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=code2 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=code3 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=code0_b dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=code1_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=code2_b dir=in}
B 5 77.5 17.5 82.5 22.5 {name=code3_b dir=in}
B 5 77.5 57.5 82.5 62.5 {name=vdd dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
T {sum} -55 -120 0 0 0.2 0.2 {vcenter=true}
T {out} -55 -80 0 0 0.2 0.2 {vcenter=true}
T {vref} -55 -40 0 0 0.2 0.2 {vcenter=true}
T {code0} -55 0 0 0 0.2 0.2 {vcenter=true}
T {code1} -55 40 0 0 0.2 0.2 {vcenter=true}
T {code2} -55 80 0 0 0.2 0.2 {vcenter=true}
T {code3} -55 120 0 0 0.2 0.2 {vcenter=true}
T {code0_b} 55 -100 0 1 0.2 0.2 {vcenter=true}
T {code1_b} 55 -60 0 1 0.2 0.2 {vcenter=true}
T {code2_b} 55 -20 0 1 0.2 0.2 {vcenter=true}
T {code3_b} 55 20 0 1 0.2 0.2 {vcenter=true}
T {vdd} 55 60 0 1 0.2 0.2 {vcenter=true}
T {vss} 55 100 0 1 0.2 0.2 {vcenter=true}
T {@name} 0 -196 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -182 0 0 0.25 0.25 {hcenter=true}
