v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.3e-6 l=2.3e-6 m=pairs spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2 model=cap_cmim w=2.3e-6 l=2.3e-6 m=pairs spiceprefix=X}
T {two units in series, half a unit} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 180 0 0 {name=M1 l=0.13u w=wsw ng=ng m=1 model=sg13_lv_nmos spiceprefix=X}
T {no pull-up, drain rests on leakage} 30 170 0 0 0.2 0.2 {}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=top}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=mid}
C {lab_pin.sym} 0 70 0 0 {name=p3 lab=mid}
C {lab_pin.sym} 0 130 0 0 {name=p4 lab=drain}
C {lab_pin.sym} 0 150 0 0 {name=p5 lab=drain}
C {ipin.sym} -40 180 0 0 {name=p6 lab=sw}
C {iopin.sym} 0 210 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 0 180 0 0 {name=p8 lab=vss}
