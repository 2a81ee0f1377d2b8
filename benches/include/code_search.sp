* code search by source-frame gain at the band target, at 27 c and 1.2 v
* pin drivers by alter, as a reset reads the whole chain again
.control
set num_threads=1
op
let readback_temp = v(corner_temp)
let readback_vdd = v(vdd)
let readback_f0 = v(band_f0)
let bit = v(band0_drive)/readback_vdd
set band_bit0 = "$&bit"
let bit = v(band1_drive)/readback_vdd
set band_bit1 = "$&bit"
set corner_temp = "$&readback_temp"
set corner_vdd = "$&readback_vdd"
set target_hz = "$&readback_f0"

* the stored code of a part is found once, at nominal conditions
option temp=27
alter vsupply dc = 1.2
alter vband0 dc = $band_bit0*1.2
alter vband1 dc = $band_bit1*1.2
set best_code = 0
set best_gain = 0
foreach trial 0 1 2 3 4 5 6 7
  let bit = $trial % 2
  alter vcode0 dc = $&bit*1.2
  let bit = floor($trial/2) % 2
  alter vcode1 dc = $&bit*1.2
  let bit = floor($trial/4)
  alter vcode2 dc = $&bit*1.2
  ac lin 1 $target_hz $target_hz
  let source_gain = 2*mag(v(rf_out))
  set gain = "$&source_gain"
  if $gain > $best_gain
    set best_gain = "$gain"
    set best_code = $trial
  end
end

* back to the corner; the code parameter too, for a later reset
option temp=$corner_temp
alter vsupply dc = $corner_vdd
alter vband0 dc = $band_bit0*$corner_vdd
alter vband1 dc = $band_bit1*$corner_vdd
let bit = $best_code % 2
alter vcode0 dc = $&bit*$corner_vdd
let bit = floor($best_code/2) % 2
alter vcode1 dc = $&bit*$corner_vdd
let bit = floor($best_code/4)
alter vcode2 dc = $&bit*$corner_vdd
alterparam code=$best_code
echo "searched_code = $best_code"
.endc
