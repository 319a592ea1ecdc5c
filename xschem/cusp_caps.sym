v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=xp dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=xm dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=out dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {inp} -55 -68 0 0 0.2 0.2 {}
T {inn} -55 -28 0 0 0.2 0.2 {}
T {vcm} -55 12 0 0 0.2 0.2 {}
T {xp} 35 -68 0 0 0.2 0.2 {}
T {xm} 35 -28 0 0 0.2 0.2 {}
T {out} 30 12 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.25 0.25 {}
