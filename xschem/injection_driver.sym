v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bottom dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=select dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=select_b dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inject dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=inject_b dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=vinj dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
T {bottom} -75 -80 0 0 0.2 0.2 {vcenter=true}
T {select} -75 -40 0 0 0.2 0.2 {vcenter=true}
T {select_b} -75 0 0 0 0.2 0.2 {vcenter=true}
T {inject} -75 40 0 0 0.2 0.2 {vcenter=true}
T {inject_b} -75 80 0 0 0.2 0.2 {vcenter=true}
T {vinj} 75 -80 0 1 0.2 0.2 {vcenter=true}
T {vss} 75 -40 0 1 0.2 0.2 {vcenter=true}
T {@name} 0 -156 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -142 0 0 0.25 0.25 {hcenter=true}
