v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {follower.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 740 10 0 0 {name=lfollower0 lab=follower_in}
C {lab_pin.sym} 740 30 0 0 {name=lfollower1 lab=follower_bias}
C {lab_pin.sym} 740 50 0 0 {name=lfollower2 lab=follower_out}
C {lab_pin.sym} 740 70 0 0 {name=lfollower3 lab=follower_vdd}
C {lab_pin.sym} 740 90 0 0 {name=lfollower4 lab=follower_vss}
C {bias.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1140 10 0 0 {name=lbias0 lab=bias_iref}
C {lab_pin.sym} 1140 30 0 0 {name=lbias1 lab=bias_vss}
C {decap.sym} 1200 300 0 0 {name=x7}
C {lab_pin.sym} 1140 310 0 0 {name=ldecap0 lab=decap_vdd}
C {lab_pin.sym} 1140 330 0 0 {name=ldecap1 lab=decap_vss}
C {rf_pad.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1540 10 0 0 {name=lrf_pad0 lab=rf_pad_pad}
C {lab_pin.sym} 1540 30 0 0 {name=lrf_pad1 lab=rf_pad_vdd}
C {lab_pin.sym} 1540 50 0 0 {name=lrf_pad2 lab=rf_pad_vss}
C {detector.sym} 400 800 0 0 {name=xdetector}
C {lab_pin.sym} 320 770 0 0 {name=ldetector0 lab=detector_rf_out}
C {lab_pin.sym} 320 790 0 0 {name=ldetector1 lab=detector_det_en}
C {lab_pin.sym} 320 810 0 0 {name=ldetector2 lab=detector_track_a}
C {lab_pin.sym} 320 830 0 0 {name=ldetector3 lab=detector_track_b}
C {lab_pin.sym} 480 770 0 0 {name=ldetector4 lab=detector_hold_a}
C {lab_pin.sym} 480 790 0 0 {name=ldetector5 lab=detector_hold_b}
C {lab_pin.sym} 400 730 0 0 {name=ldetector6 lab=detector_vdd}
C {lab_pin.sym} 400 870 0 0 {name=ldetector7 lab=detector_vss}
C {strongarm.sym} 800 800 0 0 {name=xstrongarm}
C {lab_pin.sym} 720 780 0 0 {name=lstrongarm0 lab=detector_hold_b}
C {lab_pin.sym} 720 800 0 0 {name=lstrongarm1 lab=detector_hold_a}
C {lab_pin.sym} 720 820 0 0 {name=lstrongarm2 lab=strongarm_clk}
C {lab_pin.sym} 880 780 0 0 {name=lstrongarm3 lab=strongarm_out}
C {lab_pin.sym} 800 740 0 0 {name=lstrongarm4 lab=detector_vdd}
C {lab_pin.sym} 800 860 0 0 {name=lstrongarm5 lab=detector_vss}
C {mixer.sym} 1600 800 0 0 {name=xmixer}
C {lab_pin.sym} 1520 750 0 0 {name=lmixer0 lab=mixer_in}
C {lab_pin.sym} 1520 770 0 0 {name=lmixer1 lab=mixer_lo0}
C {lab_pin.sym} 1520 790 0 0 {name=lmixer2 lab=mixer_lo1}
C {lab_pin.sym} 1520 810 0 0 {name=lmixer3 lab=mixer_lo2}
C {lab_pin.sym} 1520 830 0 0 {name=lmixer4 lab=mixer_lo3}
C {lab_pin.sym} 1680 750 0 0 {name=lmixer5 lab=mixer_bb_ip}
C {lab_pin.sym} 1680 770 0 0 {name=lmixer6 lab=mixer_bb_qp}
C {lab_pin.sym} 1680 790 0 0 {name=lmixer7 lab=mixer_bb_in}
C {lab_pin.sym} 1680 810 0 0 {name=lmixer8 lab=mixer_bb_qn}
C {lab_pin.sym} 1600 720 0 0 {name=lmixer9 lab=mixer_vdd}
C {lab_pin.sym} 1600 880 0 0 {name=lmixer10 lab=mixer_vss}
