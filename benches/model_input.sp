* input network alone: source, coil, pads, banks and the biased stage's gate
* the bank lines take the decoder's levels for each code from the control section, so
* one operating point a code serves the sweep without the decoder's transistors
vsupply vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 temp=16.85
.include include/board_coil.sp

xpad_rf_in rf_in vdd 0 rf_pad
xpad_lg lg vdd 0 rf_pad
xcore rf_in lg stage_out iref band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7
+ vdd 0 0 0 core
xbias iref 0 bias
xdecap vdd 0 decap

* bank lines
vband_line1 band_line1 0 0
vband_line2 band_line2 0 0
vband_line3 band_line3 0 0
vfine_base1 fine_base1 0 0
vfine_base2 fine_base2 0 0
vfine_base3 fine_base3 0 0
vfine_base4 fine_base4 0 0
vfine_base5 fine_base5 0 0
vfine_base6 fine_base6 0 0
vfine_base7 fine_base7 0 0
vfine_band1_1 fine_band1_1 0 0
vfine_band1_2 fine_band1_2 0 0
vfine_band1_3 fine_band1_3 0 0
vfine_band1_4 fine_band1_4 0 0
vfine_band1_5 fine_band1_5 0 0
vfine_band1_6 fine_band1_6 0 0
vfine_band1_7 fine_band1_7 0 0
vfine_band2_1 fine_band2_1 0 0
vfine_band2_2 fine_band2_2 0 0
vfine_band2_3 fine_band2_3 0 0
vfine_band2_4 fine_band2_4 0 0
vfine_band2_5 fine_band2_5 0 0
vfine_band2_6 fine_band2_6 0 0
vfine_band2_7 fine_band2_7 0 0
vfine_band3_1 fine_band3_1 0 0
vfine_band3_2 fine_band3_2 0 0
vfine_band3_3 fine_band3_3 0 0
vfine_band3_4 fine_band3_4 0 0
vfine_band3_5 fine_band3_5 0 0
vfine_band3_6 fine_band3_6 0 0
vfine_band3_7 fine_band3_7 0 0

.option klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(xcore.gate)
foreach code 0 1 2 3 4 5 6 7
  alter vband_line1 dc = band_line1_levels[$code]*$supply
  alter vband_line2 dc = band_line2_levels[$code]*$supply
  alter vband_line3 dc = band_line3_levels[$code]*$supply
  alter vfine_base1 dc = fine_base1_levels[$code]*$supply
  alter vfine_base2 dc = fine_base2_levels[$code]*$supply
  alter vfine_base3 dc = fine_base3_levels[$code]*$supply
  alter vfine_base4 dc = fine_base4_levels[$code]*$supply
  alter vfine_base5 dc = fine_base5_levels[$code]*$supply
  alter vfine_base6 dc = fine_base6_levels[$code]*$supply
  alter vfine_base7 dc = fine_base7_levels[$code]*$supply
  alter vfine_band1_1 dc = fine_band1_1_levels[$code]*$supply
  alter vfine_band1_2 dc = fine_band1_2_levels[$code]*$supply
  alter vfine_band1_3 dc = fine_band1_3_levels[$code]*$supply
  alter vfine_band1_4 dc = fine_band1_4_levels[$code]*$supply
  alter vfine_band1_5 dc = fine_band1_5_levels[$code]*$supply
  alter vfine_band1_6 dc = fine_band1_6_levels[$code]*$supply
  alter vfine_band1_7 dc = fine_band1_7_levels[$code]*$supply
  alter vfine_band2_1 dc = fine_band2_1_levels[$code]*$supply
  alter vfine_band2_2 dc = fine_band2_2_levels[$code]*$supply
  alter vfine_band2_3 dc = fine_band2_3_levels[$code]*$supply
  alter vfine_band2_4 dc = fine_band2_4_levels[$code]*$supply
  alter vfine_band2_5 dc = fine_band2_5_levels[$code]*$supply
  alter vfine_band2_6 dc = fine_band2_6_levels[$code]*$supply
  alter vfine_band2_7 dc = fine_band2_7_levels[$code]*$supply
  alter vfine_band3_1 dc = fine_band3_1_levels[$code]*$supply
  alter vfine_band3_2 dc = fine_band3_2_levels[$code]*$supply
  alter vfine_band3_3 dc = fine_band3_3_levels[$code]*$supply
  alter vfine_band3_4 dc = fine_band3_4_levels[$code]*$supply
  alter vfine_band3_5 dc = fine_band3_5_levels[$code]*$supply
  alter vfine_band3_6 dc = fine_band3_6_levels[$code]*$supply
  alter vfine_band3_7 dc = fine_band3_7_levels[$code]*$supply
  ac lin $points $sweep_start $sweep_stop
  let pad_re = real(v(rf_in))
  let pad_im = imag(v(rf_in))
  let gate_re = real(v(xcore.gate))
  let gate_im = imag(v(xcore.gate))
  wrdata input_code$code pad_re pad_im gate_re gate_im
end
.endc
