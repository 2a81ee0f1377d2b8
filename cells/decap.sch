v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
T {8 pF, with the package's 1.5 nH on vdd and vss resonates at 1.45 GHz, between band 0 and the third harmonic of band 3} 20 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=damp}
C {lab_pin.sym} 200 -30 0 0 {name=p3 lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=p4 lab=damp}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=28e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {13 ohm, damps that resonance to a q near 1} 420 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=p5 lab=damp}
C {lab_pin.sym} 400 30 0 0 {name=p6 lab=vss}
C {iopin.sym} -200 200 0 0 {name=p21 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p22 lab=vss}
