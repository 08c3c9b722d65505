v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=on dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=off dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=vdd dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {in} -55 0 0 0 0.2 0.2 {vcenter=true}
T {out} 55 0 0 1 0.2 0.2 {vcenter=true}
T {on} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {vdd} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {off} -20 44 0 0 0.2 0.2 {hcenter=true}
T {vss} 20 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -96 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -112 0 0 0.2 0.2 {hcenter=true}
