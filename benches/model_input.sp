* input network alone: source, coil, pads, decoder, banks and the biased stage's gate
* codes by their pin drivers, so one operating point serves the sweep of each code
vsupply vdd 0 {vdd}
iref vdd iref 100u
vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 temp=16.85
.include include/board_coil.sp

vband0 band0 0 {(band-2*floor(band/2))*vdd}
vband1 band1 0 {floor(band/2)*vdd}
vcode0 fine_code0 0 0
vcode1 fine_code1 0 0
vcode2 fine_code2 0 0

xpad_rf_in rf_in vdd 0 rf_pad
xpad_lg lg vdd 0 rf_pad
xdecode band0 band1 fine_code0 fine_code1 fine_code2 band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7 vdd 0 bank_decode
xcore rf_in lg stage_out iref band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7
+ vdd 0 0 core
xbias iref 0 bias
xdecap vdd 0 decap
.include ../build/decode/bank_decode.spice

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(xcore.gate)
foreach code 0 1 2 3 4 5 6 7
  let bit = $code % 2
  alter vcode0 dc = $&bit*$supply
  let bit = floor($code/2) % 2
  alter vcode1 dc = $&bit*$supply
  let bit = floor($code/4)
  alter vcode2 dc = $&bit*$supply
  ac lin $points $sweep_start $sweep_stop
  let pad_re = real(v(rf_in))
  let pad_im = imag(v(rf_in))
  let gate_re = real(v(xcore.gate))
  let gate_im = imag(v(xcore.gate))
  wrdata input_code$code pad_re pad_im gate_re gate_im
end
rusage everything
.endc
