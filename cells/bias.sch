v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, one 4 um finger of the stage} -20 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {4 pF, filters the diode noise} 220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=p5 lab=iref}
C {lab_pin.sym} 200 30 0 0 {name=p6 lab=vss}
C {iopin.sym} -200 200 0 0 {name=p21 lab=iref}
C {iopin.sym} -200 240 0 0 {name=p22 lab=vss}
