v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mix_in}
T {42 pF in six, six times c_bb so tau counts it little} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=mix_in}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C3 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=mix_in}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C4 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=mix_in}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C5 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=mix_in}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C6 model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=mix_in}
T {bottom plate on mix_in, the substrate load stays off rf_out} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R1 w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 lab=mix_in}
C {iopin.sym} 1560 30 0 0 {name=p14 lab=vss}
T {41 kohm, mix_in at vss for full switch drive} 1590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} 20 150 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 20 210 0 0 {name=l16 lab=lo0_b}
C {ipin.sym} -20 180 0 0 {name=p17 lab=lo0}
C {lab_pin.sym} 20 180 0 0 {name=l18 lab=vdd}
T {input inverter, light on the lo pin} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=lo0_b}
C {lab_pin.sym} 20 390 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l21 lab=lo0}
C {lab_pin.sym} 20 360 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 210 0 0 {name=l24 lab=gate0}
C {lab_pin.sym} 240 180 0 0 {name=l25 lab=lo0_b}
C {lab_pin.sym} 280 180 0 0 {name=l26 lab=vdd}
T {gate driver, 20 ps edges into 40 fF} 300 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l27 lab=gate0}
C {lab_pin.sym} 280 390 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 240 360 0 0 {name=l29 lab=lo0_b}
C {lab_pin.sym} 280 360 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 20 510 0 0 {name=p31 lab=bb_ip}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=mix_in}
C {lab_pin.sym} -20 540 0 0 {name=l33 lab=gate0}
C {lab_pin.sym} 20 540 0 0 {name=l34 lab=vss}
T {switch half, 66 ohm with its twin at tt, 80 at ss_cold} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=M6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l35 lab=bb_ip}
C {lab_pin.sym} 280 570 0 0 {name=l36 lab=mix_in}
C {lab_pin.sym} 240 540 0 0 {name=l37 lab=gate0}
C {lab_pin.sym} 280 540 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=C11 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l39 lab=bb_ip}
C {lab_pin.sym} 0 750 0 0 {name=l40 lab=vss}
T {c_bb 6.9 pF in two units, tau 0.46 to 0.73 ns with the follower} 30 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 720 0 0 {name=C12 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l41 lab=bb_ip}
C {lab_pin.sym} 260 750 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 210 0 0 {name=l44 lab=lo1_b}
C {ipin.sym} 500 180 0 0 {name=p45 lab=lo1}
C {lab_pin.sym} 540 180 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l47 lab=lo1_b}
C {lab_pin.sym} 540 390 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 500 360 0 0 {name=l49 lab=lo1}
C {lab_pin.sym} 540 360 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 210 0 0 {name=l52 lab=gate1}
C {lab_pin.sym} 760 180 0 0 {name=l53 lab=lo1_b}
C {lab_pin.sym} 800 180 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 360 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 330 0 0 {name=l55 lab=gate1}
C {lab_pin.sym} 800 390 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 760 360 0 0 {name=l57 lab=lo1_b}
C {lab_pin.sym} 800 360 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 540 0 0 {name=M15 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 540 510 0 0 {name=p59 lab=bb_qp}
C {lab_pin.sym} 540 570 0 0 {name=l60 lab=mix_in}
C {lab_pin.sym} 500 540 0 0 {name=l61 lab=gate1}
C {lab_pin.sym} 540 540 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=M16 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l63 lab=bb_qp}
C {lab_pin.sym} 800 570 0 0 {name=l64 lab=mix_in}
C {lab_pin.sym} 760 540 0 0 {name=l65 lab=gate1}
C {lab_pin.sym} 800 540 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 720 0 0 {name=C21 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l67 lab=bb_qp}
C {lab_pin.sym} 520 750 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 720 0 0 {name=C22 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l69 lab=bb_qp}
C {lab_pin.sym} 780 750 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 180 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1060 210 0 0 {name=l72 lab=lo2_b}
C {ipin.sym} 1020 180 0 0 {name=p73 lab=lo2}
C {lab_pin.sym} 1060 180 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l75 lab=lo2_b}
C {lab_pin.sym} 1060 390 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1020 360 0 0 {name=l77 lab=lo2}
C {lab_pin.sym} 1060 360 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=M23 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 210 0 0 {name=l80 lab=gate2}
C {lab_pin.sym} 1280 180 0 0 {name=l81 lab=lo2_b}
C {lab_pin.sym} 1320 180 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l83 lab=gate2}
C {lab_pin.sym} 1320 390 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1280 360 0 0 {name=l85 lab=lo2_b}
C {lab_pin.sym} 1320 360 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=M25 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 1060 510 0 0 {name=p87 lab=bb_in}
C {lab_pin.sym} 1060 570 0 0 {name=l88 lab=mix_in}
C {lab_pin.sym} 1020 540 0 0 {name=l89 lab=gate2}
C {lab_pin.sym} 1060 540 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=M26 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l91 lab=bb_in}
C {lab_pin.sym} 1320 570 0 0 {name=l92 lab=mix_in}
C {lab_pin.sym} 1280 540 0 0 {name=l93 lab=gate2}
C {lab_pin.sym} 1320 540 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=C31 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l95 lab=bb_in}
C {lab_pin.sym} 1040 750 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 720 0 0 {name=C32 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l97 lab=bb_in}
C {lab_pin.sym} 1300 750 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1580 210 0 0 {name=l100 lab=lo3_b}
C {ipin.sym} 1540 180 0 0 {name=p101 lab=lo3}
C {lab_pin.sym} 1580 180 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l103 lab=lo3_b}
C {lab_pin.sym} 1580 390 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1540 360 0 0 {name=l105 lab=lo3}
C {lab_pin.sym} 1580 360 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 180 0 0 {name=M33 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 150 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1840 210 0 0 {name=l108 lab=gate3}
C {lab_pin.sym} 1800 180 0 0 {name=l109 lab=lo3_b}
C {lab_pin.sym} 1840 180 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 360 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l111 lab=gate3}
C {lab_pin.sym} 1840 390 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1800 360 0 0 {name=l113 lab=lo3_b}
C {lab_pin.sym} 1840 360 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 540 0 0 {name=M35 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {iopin.sym} 1580 510 0 0 {name=p115 lab=bb_qn}
C {lab_pin.sym} 1580 570 0 0 {name=l116 lab=mix_in}
C {lab_pin.sym} 1540 540 0 0 {name=l117 lab=gate3}
C {lab_pin.sym} 1580 540 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 540 0 0 {name=M36 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l119 lab=bb_qn}
C {lab_pin.sym} 1840 570 0 0 {name=l120 lab=mix_in}
C {lab_pin.sym} 1800 540 0 0 {name=l121 lab=gate3}
C {lab_pin.sym} 1840 540 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 720 0 0 {name=C41 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 0 {name=l123 lab=bb_qn}
C {lab_pin.sym} 1560 750 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1820 720 0 0 {name=C42 model=cap_cmim w=48u l=48u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l125 lab=bb_qn}
C {lab_pin.sym} 1820 750 0 0 {name=l126 lab=vss}
T {typed out by cells/gen/mixer.py} -300 -200 0 0 0.2 0.2 {}
