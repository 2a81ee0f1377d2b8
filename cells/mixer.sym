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
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=lo0 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=lo1 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=lo2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=lo3 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=bb_ip dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=bb_qp dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=bb_in dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=bb_qn dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -46 0 0 0.15 0.15 {}
T {lo0} -55 -26 0 0 0.15 0.15 {}
T {lo1} -55 -6 0 0 0.15 0.15 {}
T {lo2} -55 14 0 0 0.15 0.15 {}
T {lo3} -55 34 0 0 0.15 0.15 {}
T {bb_ip} 55 -46 0 1 0.15 0.15 {}
T {bb_qp} 55 -26 0 1 0.15 0.15 {}
T {bb_in} 55 -6 0 1 0.15 0.15 {}
T {bb_qn} 55 14 0 1 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 46 0 0 0.15 0.15 {}
T {typed out by cells/gen/sym.py} -60 105 0 0 0.1 0.1 {}
T {@symname} -30 85 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
