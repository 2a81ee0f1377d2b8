v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
T {1.4 pF coupling, gate at vdd for tail headroom} -150 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=fgate}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {41 kohm gate feed} 220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=p4 lab=fgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm 25 mS against 0.5 pF} 380 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p6 lab=fgate}
C {lab_pin.sym} 420 30 0 0 {name=p7 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 2.5 mA, 1:25 of the diode} 580 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=bias}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vss}
C {ipin.sym} -200 200 0 0 {name=p21 lab=in}
C {ipin.sym} -200 240 0 0 {name=p22 lab=bias}
C {opin.sym} -200 280 0 0 {name=p23 lab=out}
C {iopin.sym} -200 320 0 0 {name=p24 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p25 lab=vss}
