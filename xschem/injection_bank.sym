v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 -80 0 -60 0 {}
L 4 60 -160 80 -160 {}
L 4 60 -120 80 -120 {}
L 4 60 -80 80 -80 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 60 80 80 80 {}
L 4 60 120 80 120 {}
L 4 60 160 80 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=top dir=inout}
B 5 77.5 -162.5 82.5 -157.5 {name=bottom0 dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=bottom1 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=bottom2 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=bottom3 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=bottom4 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=bottom5 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=bottom6 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=bottom7 dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=shield dir=inout}
T {top} -55 0 0 0 0.2 0.2 {vcenter=true}
T {bottom0} 55 -160 0 1 0.2 0.2 {vcenter=true}
T {bottom1} 55 -120 0 1 0.2 0.2 {vcenter=true}
T {bottom2} 55 -80 0 1 0.2 0.2 {vcenter=true}
T {bottom3} 55 -40 0 1 0.2 0.2 {vcenter=true}
T {bottom4} 55 0 0 1 0.2 0.2 {vcenter=true}
T {bottom5} 55 40 0 1 0.2 0.2 {vcenter=true}
T {bottom6} 55 80 0 1 0.2 0.2 {vcenter=true}
T {bottom7} 55 120 0 1 0.2 0.2 {vcenter=true}
T {shield} 55 160 0 1 0.2 0.2 {vcenter=true}
T {@name} 0 -236 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -222 0 0 0.25 0.25 {hcenter=true}
