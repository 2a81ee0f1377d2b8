* centre of the source-frame gain at the reset code and at the trimmed code
* reads the source frame 2 v(rf_out)/v(emf); the trimmed code comes from the transient
vtone tone 0 0
.include include/rx_idle.sp
.include include/code_search.sp
.control
let sweep_start = 0.82*$target_hz
let sweep_stop = 1.18*$target_hz
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
foreach trial $reset_code $trimmed_code
  alterparam code=$trial
  reset
  ac lin 721 $sweep_start $sweep_stop
  let source_gain = 2*mag(v(rf_out))
  let slope = deriv(source_gain)
  meas ac peak_hz when slope=0 fall=1
  let error_pct = 100*abs(peak_hz - $target_hz)/$target_hz
  echo "centre_code$trial = $&error_pct"
end
.endc
