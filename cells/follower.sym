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
L 4 -40 110 40 110 {}
L 4 -40 -10 -40 110 {}
L 4 40 -10 40 110 {}
B 5 -62.5 7.5 -57.5 12.5 {name=in dir=inout}
L 4 -60 10 -40 10 {}
T {in} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=bias dir=inout}
L 4 -60 30 -40 30 {}
T {bias} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=out dir=inout}
L 4 -60 50 -40 50 {}
T {out} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vdd dir=inout}
L 4 -60 70 -40 70 {}
T {vdd} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=vss dir=inout}
L 4 -60 90 -40 90 {}
T {vss} -35 84 0 0 0.15 0.15 {}
T {@symname} -35 114 0 0 0.2 0.2 {}
T {@name} -35 -26 0 0 0.2 0.2 {}
