v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M1 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l1 lab=drain_p}
C {lab_pin.sym} 20 570 0 0 {name=l2 lab=tail}
C {ipin.sym} -20 540 0 0 {name=p3 lab=in_p}
C {iopin.sym} 20 540 0 0 {name=p4 lab=vss}
T {64 um2, 0.7 mV offset for the pair} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 540 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 510 0 0 {name=l5 lab=drain_n}
C {lab_pin.sym} 280 570 0 0 {name=l6 lab=tail}
C {ipin.sym} 240 540 0 0 {name=p7 lab=in_n}
C {lab_pin.sym} 280 540 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 540 750 0 0 {name=l10 lab=vss}
C {ipin.sym} 500 720 0 0 {name=p11 lab=clk}
C {lab_pin.sym} 540 720 0 0 {name=l12 lab=vss}
T {weak tail, low overdrive, more gain before the latch fires} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=latch_p}
C {lab_pin.sym} 20 390 0 0 {name=l14 lab=drain_p}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=latch_n}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
T {cross-coupled pairs, 8 um2 so their offset stays small} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 330 0 0 {name=l17 lab=latch_n}
C {lab_pin.sym} 280 390 0 0 {name=l18 lab=drain_n}
C {lab_pin.sym} 240 360 0 0 {name=l19 lab=latch_p}
C {lab_pin.sym} 280 360 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {iopin.sym} 20 150 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 20 210 0 0 {name=l22 lab=latch_p}
C {lab_pin.sym} -20 180 0 0 {name=l23 lab=latch_n}
C {lab_pin.sym} 20 180 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 180 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 210 0 0 {name=l26 lab=latch_n}
C {lab_pin.sym} 240 180 0 0 {name=l27 lab=latch_p}
C {lab_pin.sym} 280 180 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l30 lab=latch_p}
C {lab_pin.sym} 500 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 540 0 0 0 {name=l32 lab=vdd}
T {precharge while clk is low, long so their release is matched} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=latch_n}
C {lab_pin.sym} 760 0 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 800 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 150 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 540 210 0 0 {name=l38 lab=drain_p}
C {lab_pin.sym} 500 180 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 540 180 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 180 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 800 210 0 0 {name=l42 lab=drain_n}
C {lab_pin.sym} 760 180 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 800 180 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 540 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 570 0 0 {name=l46 lab=tail}
C {lab_pin.sym} 760 540 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 800 540 0 0 {name=l48 lab=vdd}
T {tail precharged so the pair is off and the held levels return after every strobe} 820 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l50 lab=win_p}
C {lab_pin.sym} 1020 0 0 0 {name=l51 lab=latch_p}
C {lab_pin.sym} 1060 0 0 0 {name=l52 lab=vdd}
T {equal loads on the latch nodes} 1080 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l53 lab=win_p}
C {lab_pin.sym} 1060 210 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1020 180 0 0 {name=l55 lab=latch_p}
C {lab_pin.sym} 1060 180 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 390 0 0 {name=l58 lab=win_n}
C {lab_pin.sym} 1020 360 0 0 {name=l59 lab=latch_n}
C {lab_pin.sym} 1060 360 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 540 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l61 lab=win_n}
C {lab_pin.sym} 1060 570 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 540 0 0 {name=l63 lab=latch_n}
C {lab_pin.sym} 1060 540 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l66 lab=set_mid}
C {lab_pin.sym} 1280 0 0 0 {name=l67 lab=win_n}
C {lab_pin.sym} 1320 0 0 0 {name=l68 lab=vdd}
T {nor set-reset latch} 1340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 0 {name=l69 lab=set_mid}
C {lab_pin.sym} 1320 210 0 0 {name=l70 lab=held}
C {lab_pin.sym} 1280 180 0 0 {name=l71 lab=held_b}
C {lab_pin.sym} 1320 180 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l73 lab=held}
C {lab_pin.sym} 1320 390 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1280 360 0 0 {name=l75 lab=win_n}
C {lab_pin.sym} 1320 360 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 540 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 510 0 0 {name=l77 lab=held}
C {lab_pin.sym} 1320 570 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1280 540 0 0 {name=l79 lab=held_b}
C {lab_pin.sym} 1320 540 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l82 lab=reset_mid}
C {lab_pin.sym} 1540 0 0 0 {name=l83 lab=win_p}
C {lab_pin.sym} 1580 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 180 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l85 lab=reset_mid}
C {lab_pin.sym} 1580 210 0 0 {name=l86 lab=held_b}
C {lab_pin.sym} 1540 180 0 0 {name=l87 lab=held}
C {lab_pin.sym} 1580 180 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 0 {name=l89 lab=held_b}
C {lab_pin.sym} 1580 390 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1540 360 0 0 {name=l91 lab=win_p}
C {lab_pin.sym} 1580 360 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 540 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l93 lab=held_b}
C {lab_pin.sym} 1580 570 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1540 540 0 0 {name=l95 lab=held}
C {lab_pin.sym} 1580 540 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1840 30 0 0 {name=l98 lab=out_b}
C {lab_pin.sym} 1800 0 0 0 {name=l99 lab=held}
C {lab_pin.sym} 1840 0 0 0 {name=l100 lab=vdd}
T {two inverters to out, dummy on held_b} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 180 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 150 0 0 {name=l101 lab=out_b}
C {lab_pin.sym} 1840 210 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1800 180 0 0 {name=l103 lab=held}
C {lab_pin.sym} 1840 180 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 360 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l105 lab=vdd}
C {opin.sym} 1840 390 0 0 {name=p106 lab=out}
C {lab_pin.sym} 1800 360 0 0 {name=l107 lab=out_b}
C {lab_pin.sym} 1840 360 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 540 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l109 lab=out}
C {lab_pin.sym} 1840 570 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1800 540 0 0 {name=l111 lab=out_b}
C {lab_pin.sym} 1840 540 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l114 lab=dummy}
C {lab_pin.sym} 2060 0 0 0 {name=l115 lab=held_b}
C {lab_pin.sym} 2100 0 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 180 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 150 0 0 {name=l117 lab=dummy}
C {lab_pin.sym} 2100 210 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2060 180 0 0 {name=l119 lab=held_b}
C {lab_pin.sym} 2100 180 0 0 {name=l120 lab=vss}
T {typed out by cells/gen/strongarm.py} -300 -200 0 0 0.2 0.2 {}
