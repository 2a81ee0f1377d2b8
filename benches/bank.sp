bank bench: capacitance at lg for each fine code and at rf_in, coil left off
.include ../spice/rx.sp
.param band=1 code=0
.param f0={band==0 ? 1070e6 : band==1 ? 830e6 : band==2 ? 710e6 : 640e6}
.param band_bit0={band-2*floor(band/2)} band_bit1={floor(band/2)}
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}
vsupply vdd 0 {vdd}
iref vdd iref 100u
* each pad driven alone, the other held at ac ground
vrf rf_in 0 dc 0 ac 0
vlg lg 0 dc 0 ac 1
cmixer rf_out 0 0.5p
vband0 band0 0 {band_bit0*vdd}
vband1 band1 0 {band_bit1*vdd}
vcode0 fine_code0 0 {code_bit0*vdd}
vcode1 fine_code1 0 {code_bit1*vdd}
vcode2 fine_code2 0 {code_bit2*vdd}
vband_f0 band_f0 0 {f0}
rband_f0 band_f0 0 1meg
xrx rf_in lg rf_out vdd 0 0 0 iref band0 band1 fine_code0 fine_code1 fine_code2
+ det_en track_a track_b cmp_clk cmp_out phoqlna_rx
rdet_en det_en 0 100
rtrack_a track_a 0 100
rtrack_b track_b 0 100
rcmp_clk cmp_clk 0 100
.control
set num_threads=1
op
let target = v(band_f0)
set f = "$&target"
foreach trial 0 1 2 3 4 5 6 7
  alterparam code=$trial
  reset
  alter vlg ac=1
  alter vrf ac=0
  ac lin 1 $f $f
  let ylg = -i(vlg)
  let lg_ff = 1e15*imag(ylg)/(2*pi*$f)
  let lg_series_ohm = real(1/ylg)
  echo "lg_ff_code$trial = $&lg_ff"
  echo "lg_series_ohm_code$trial = $&lg_series_ohm"
end
alter vlg ac=0
alter vrf ac=1
ac lin 1 $f $f
let yrf = -i(vrf)
let rf_in_ff = 1e15*imag(yrf)/(2*pi*$f)
let rf_in_series_ohm = real(1/yrf)
echo "rf_in_ff = $&rf_in_ff"
echo "rf_in_series_ohm = $&rf_in_series_ohm"
.endc
.end
