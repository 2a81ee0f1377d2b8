v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rf_out dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=det_en dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=track_a dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=track_b dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=hold_a dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=hold_b dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {rf_out} -55 -36 0 0 0.15 0.15 {}
T {det_en} -55 -16 0 0 0.15 0.15 {}
T {track_a} -55 4 0 0 0.15 0.15 {}
T {track_b} -55 24 0 0 0.15 0.15 {}
T {hold_a} 55 -36 0 1 0.15 0.15 {}
T {hold_b} 55 -16 0 1 0.15 0.15 {}
T {vdd} 5 -48 0 0 0.15 0.15 {}
T {vss} 5 36 0 0 0.15 0.15 {}
T {typed out by cells/gen/sym.py} -60 95 0 0 0.1 0.1 {}
T {@symname} -30 75 0 0 0.2 0.2 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
