v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=en_b}
C {ipin.sym} -20 0 0 0 {name=p3 lab=det_en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=en_b}
C {iopin.sym} 20 210 0 0 {name=p6 lab=vss}
C {lab_pin.sym} -20 180 0 0 {name=l7 lab=det_en}
C {lab_pin.sym} 20 180 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l10 lab=rep_top}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vdd}
T {replica off in receive mode} 300 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 180 0 0 {name=R1 w=0.5u l=540u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 150 0 0 {name=l13 lab=rep_top}
C {lab_pin.sym} 280 210 0 0 {name=l14 lab=vb}
T {3 uA at tt, tracks r3} 310 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 280 390 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 240 360 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=vss}
T {replica of m5, 2:3} 300 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 280 570 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 240 540 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 280 540 0 0 {name=l22 lab=vss}
T {grounds the bias when off} 300 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 540 0 0 {name=C11 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 520 570 0 0 {name=l24 lab=vss}
T {keeps the tone that leaks through r2 off the replica, small so vb is up in 50 ns} 550 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=gate}
C {iopin.sym} 520 30 0 0 {name=p26 lab=rf_out}
T {0.6 pF, 0.95 of the tone reaches the gate, bottom plate on the driven side} 550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 180 0 0 {name=R2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 150 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 520 210 0 0 {name=l28 lab=vb}
T {26 kohm, 16 ns with c1, so a step of the dc at rf_out is gone within a track} 550 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=M5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l29 lab=out}
C {lab_pin.sym} 800 390 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 760 360 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 800 360 0 0 {name=l32 lab=vss}
T {moderate inversion, near square law over the trim levels} 820 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=load_top}
C {lab_pin.sym} 760 0 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 800 0 0 0 {name=l36 lab=vdd}
T {no load current when off, small drop at 30 uA} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 180 0 0 {name=R3 w=0.5u l=54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 150 0 0 {name=l37 lab=load_top}
C {lab_pin.sym} 800 210 0 0 {name=l38 lab=out}
T {28 kohm, hold settles in 160 ns} 830 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 360 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l39 lab=out}
C {lab_pin.sym} 1040 390 0 0 {name=l40 lab=vss}
T {first ripple pole} 1070 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1060 570 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l43 lab=en_b}
C {lab_pin.sym} 1060 540 0 0 {name=l44 lab=vss}
T {holds out low when off} 1080 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 180 0 0 {name=R4 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 150 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1300 210 0 0 {name=l46 lab=filt}
T {5 kohm, second ripple pole with the hold capacitor} 1330 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 360 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 330 0 0 {name=l47 lab=filt}
C {lab_pin.sym} 1300 390 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l50 lab=track_a_b}
C {ipin.sym} 1540 0 0 0 {name=p51 lab=track_a}
C {lab_pin.sym} 1580 0 0 0 {name=l52 lab=vdd}
T {gate of the pmos half} 1600 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 180 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l53 lab=track_a_b}
C {lab_pin.sym} 1580 210 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1540 180 0 0 {name=l55 lab=track_a}
C {lab_pin.sym} 1580 180 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l57 lab=filt}
C {opin.sym} 1840 30 0 0 {name=p58 lab=hold_a}
C {lab_pin.sym} 1800 0 0 0 {name=l59 lab=track_a}
C {lab_pin.sym} 1840 0 0 0 {name=l60 lab=vss}
T {transmission gate, wide for the middle of a 1.08 V supply at -40 C with mismatch} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 180 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 150 0 0 {name=l61 lab=filt}
C {lab_pin.sym} 1840 210 0 0 {name=l62 lab=hold_a}
C {lab_pin.sym} 1800 180 0 0 {name=l63 lab=track_a_b}
C {lab_pin.sym} 1840 180 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C4 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l65 lab=hold_a}
C {lab_pin.sym} 2080 30 0 0 {name=l66 lab=vss}
T {0.6 pF in two halves, twice the comparator's input in evaluation} 2110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 0 0 0 {name=C12 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 0 {name=l67 lab=hold_a}
C {lab_pin.sym} 2340 30 0 0 {name=l68 lab=vss}
T {halves of c4 and c5 drawn a b b a} 2370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 360 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 390 0 0 {name=l70 lab=track_b_b}
C {ipin.sym} 1540 360 0 0 {name=p71 lab=track_b}
C {lab_pin.sym} 1580 360 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 540 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l73 lab=track_b_b}
C {lab_pin.sym} 1580 570 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1540 540 0 0 {name=l75 lab=track_b}
C {lab_pin.sym} 1580 540 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 360 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l77 lab=filt}
C {opin.sym} 1840 390 0 0 {name=p78 lab=hold_b}
C {lab_pin.sym} 1800 360 0 0 {name=l79 lab=track_b}
C {lab_pin.sym} 1840 360 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 540 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l81 lab=filt}
C {lab_pin.sym} 1840 570 0 0 {name=l82 lab=hold_b}
C {lab_pin.sym} 1800 540 0 0 {name=l83 lab=track_b_b}
C {lab_pin.sym} 1840 540 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2080 360 0 0 {name=C5 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 330 0 0 {name=l85 lab=hold_b}
C {lab_pin.sym} 2080 390 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 360 0 0 {name=C13 model=cap_cmim w=10u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 330 0 0 {name=l87 lab=hold_b}
C {lab_pin.sym} 2340 390 0 0 {name=l88 lab=vss}
T {no clamp on the hold nodes, which would leak the best level away during a search} 2080 720 0 0 0.2 0.2 {}
T {typed out by cells/gen/detector.py} -300 -200 0 0 0.2 0.2 {}
