* code search by source-frame gain at the band target, at 27 c and 1.2 v
.control
set num_threads=1
op
let readback_temp = v(corner_temp)
let readback_vdd = v(vdd)
let readback_f0 = v(band_f0)
set corner_temp = "$&readback_temp"
set corner_vdd = "$&readback_vdd"
set target_hz = "$&readback_f0"

* the stored code of a part is found once, at nominal conditions
option temp=27
alterparam vdd=1.2
set best_code = 0
set best_gain = 0
foreach trial 0 1 2 3 4 5 6 7
  alterparam code=$trial
  reset
  ac lin 1 $target_hz $target_hz
  let source_gain = 2*mag(v(rf_out))
  set gain = "$&source_gain"
  if $gain > $best_gain
    set best_gain = "$gain"
    set best_code = $trial
  end
end

option temp=$corner_temp
alterparam vdd=$corner_vdd
alterparam code=$best_code
reset
echo "searched_code = $best_code"
.endc
