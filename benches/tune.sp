tune bench: fine span and step of the source-frame gain peaks
* reads the source frame 2 v(rf_out)/v(emf) over the eight fine codes
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0
.control
set num_threads=1
op
let readback_f0 = v(band_f0)
set target_hz = "$&readback_f0"
let sweep_start = 0.82*readback_f0
let sweep_stop = 1.18*readback_f0
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
set peak_high = 0
set peak_low = 1e12
set step_largest = 0
set peak_last = 0
let supply = v(vdd)
set supply = "$&supply"

* codes by their pin drivers, as a reset reads the whole chain again
foreach trial 0 1 2 3 4 5 6 7
  let bit = $trial % 2
  alter vcode0 dc = $&bit*$supply
  let bit = floor($trial/2) % 2
  alter vcode1 dc = $&bit*$supply
  let bit = floor($trial/4)
  alter vcode2 dc = $&bit*$supply
  ac lin 721 $sweep_start $sweep_stop
  let source_gain = 2*mag(v(rf_out))
  let slope = deriv(source_gain)
  meas ac peak_hz when slope=0 fall=1
  set peak = "$&peak_hz"
  echo "peak_code$trial = $peak"
  if $peak > $peak_high
    set peak_high = "$peak"
  end
  if $peak < $peak_low
    set peak_low = "$peak"
  end
  if $trial > 0
    let step = $peak_last - $peak
    set step = "$&step"
    if $step > $step_largest
      set step_largest = "$step"
    end
  end
  set peak_last = "$peak"
end
let fine_span_pct = 100*($peak_high - $peak_low)/$target_hz
let fine_step_pct = 100*$step_largest/$target_hz
echo "fine_span_pct = $&fine_span_pct"
echo "fine_step_pct = $&fine_step_pct"
.endc
.end
