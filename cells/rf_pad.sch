v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=pad}
C {lab_pin.sym} -30 0 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 200 0 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 170 0 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} 200 -30 0 0 {name=p5 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=p6 lab=vss}
C {iopin.sym} -200 200 0 0 {name=p21 lab=pad}
C {iopin.sym} -200 240 0 0 {name=p22 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p23 lab=vss}
