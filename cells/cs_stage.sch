v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {dc block 2 pF, 10x cgs} -150 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=lg}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=gate}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {60 kohm feed, noise under 0.3 dB} 220 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=p3 lab=bias}
C {lab_pin.sym} 200 30 0 0 {name=p4 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm 45 mS at 5 mA, 4 um fingers as the diode} 380 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=p5 lab=casc}
C {lab_pin.sym} 380 0 0 0 {name=p6 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, gate at vdd} 580 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=p9 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=p11 lab=casc}
C {lab_pin.sym} 620 0 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=10e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {51 ohm, drop held to 0.25 V} 820 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=p13 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=p14 lab=out}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=p15 lab=out}
C {lab_pin.sym} 1000 30 0 0 {name=p16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=p17 lab=casc}
C {lab_pin.sym} 1200 30 0 0 {name=p18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=p19 lab=gate}
C {lab_pin.sym} 1400 30 0 0 {name=p20 lab=vss}
T {wire loads} 1000 60 0 0 0.2 0.2 {}
C {iopin.sym} -200 200 0 0 {name=p21 lab=lg}
C {ipin.sym} -200 240 0 0 {name=p22 lab=bias}
C {opin.sym} -200 280 0 0 {name=p23 lab=out}
C {iopin.sym} -200 320 0 0 {name=p24 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p25 lab=vss}
