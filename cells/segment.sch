v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.3e-6 l=2.3e-6 m=units spiceprefix=X}
T {8 fF unit, matched array} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 80 0 0 {name=M1 l=0.13u w=wsw ng=ng m=1 model=sg13_lv_nmos spiceprefix=X}
T {no pull-up, drain rests on leakage} 30 70 0 0 0.2 0.2 {}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=drain}
C {lab_pin.sym} 0 50 0 0 {name=p3 lab=drain}
C {ipin.sym} -40 80 0 0 {name=p4 lab=sw}
C {iopin.sym} 0 110 0 0 {name=p5 lab=vss}
C {lab_pin.sym} 0 80 0 0 {name=p6 lab=vss}
