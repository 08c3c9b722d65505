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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out_a dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=out_b dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=cascode dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=source dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=body dir=inout}
T {in} -55 -20 0 0 0.2 0.2 {vcenter=true}
T {out_a} 55 -20 0 1 0.2 0.2 {vcenter=true}
T {out_b} 55 20 0 1 0.2 0.2 {vcenter=true}
T {cascode} -55 20 0 0 0.2 0.2 {vcenter=true}
T {source} -20 44 0 0 0.2 0.2 {hcenter=true}
T {body} 20 44 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -82 0 0 0.25 0.25 {hcenter=true}
