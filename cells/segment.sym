v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units wsw=@wsw ng=@ng"
template="name=x1 units=1 wsw=1u ng=1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
L 4 -30 0 -20 0 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=top dir=inout}
B 5 -32.5 -2.5 -27.5 2.5 {name=sw dir=in}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@symname} -18 -8 0 0 0.2 0.2 {}
T {@name} 25 -25 0 0 0.2 0.2 {}
