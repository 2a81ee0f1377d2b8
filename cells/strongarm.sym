v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in_p dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=in_n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in_p} -55 -26 0 0 0.15 0.15 {}
T {in_n} -55 -6 0 0 0.15 0.15 {}
T {clk} -55 14 0 0 0.15 0.15 {}
T {out} 55 -26 0 1 0.15 0.15 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 26 0 0 0.15 0.15 {}
T {typed out by cells/gen/sym.py} -60 85 0 0 0.1 0.1 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
