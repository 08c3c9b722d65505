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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate_a dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=gate_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=drain_a dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=drain_b dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=source dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=body dir=inout}
T {gate_a} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {gate_b} -55 20 0 0 0.2 0.2 {vcenter=true}
T {drain_a} 55 -20 0 1 0.2 0.2 {vcenter=true}
T {drain_b} 55 20 0 1 0.2 0.2 {vcenter=true}
T {source} -20 -56 0 0 0.2 0.2 {hcenter=true}
T {body} 20 -56 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 66 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 82 0 0 0.2 0.2 {hcenter=true}
