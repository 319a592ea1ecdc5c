v {xschem version=3.4.8RC file_version=1.3}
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
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=plus dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=minus dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vcasc dir=in}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 10 -90 0 0 0.2 0.2 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {plus} -56 -26 0 0 0.15 0.15 {}
T {minus} -56 14 0 0 0.15 0.15 {}
T {out} 35 -6 0 0 0.15 0.15 {}
T {ibias} -56 34 0 0 0.15 0.15 {}
T {vcasc} 25 34 0 0 0.15 0.15 {}
