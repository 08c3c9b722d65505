v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -20 -60 -20 -40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inm dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=ibias dir=inout}
T {+} -52 -20 0 0 0.25 0.25 {vcenter=true}
T {-} -52 20 0 0 0.25 0.25 {vcenter=true}
T {@name} 20 -50 0 0 0.2 0.2 {}
T {@symname} 20 40 0 0 0.25 0.25 {}
