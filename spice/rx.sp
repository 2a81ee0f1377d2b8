* receive chain of the macro, without the trim logic
.include ../build/decode/bank_decode.spice

.subckt phoqlna_rx rf_in lg rf_out vdd vss vss_rf vss_in iref band0 band1 fine_code0 fine_code1 fine_code2
+ det_en track_a track_b cmp_clk cmp_out
xpad_rf_in rf_in vdd vss_rf rf_pad
xpad_lg lg vdd vss_rf rf_pad

xdecode band0 band1 fine_code0 fine_code1 fine_code2 band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7 vdd vss bank_decode

* cp bank returns through vss_in, gate bank and substrate through vss_rf, stage sources through vss
xcore rf_in lg stage_out iref band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7
+ vdd vss vss_rf vss_in core

xbias iref vss bias
xdecap vdd vss decap
xfollower stage_out iref rf_out vdd vss follower

* a larger tone pulls a held level lower, so hold_b on the plus input reads a as the higher level
xdetector rf_out det_en track_a track_b hold_a hold_b vdd vss detector
xcomparator hold_b hold_a cmp_clk cmp_out vdd vss strongarm
.ends phoqlna_rx
