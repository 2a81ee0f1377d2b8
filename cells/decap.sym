v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 50 40 50 {}
L 4 -40 -10 -40 50 {}
L 4 40 -10 40 50 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 24 0 0 0.15 0.15 {}
T {@symname} -35 54 0 0 0.2 0.2 {}
T {@name} -35 -26 0 0 0.2 0.2 {}
