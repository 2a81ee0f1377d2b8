* gain and hr3 from v(rf_in) to v(rf_out) and s11 at rf_in, at the searched code
* f0_plot names the analysis at the band target for the bench's own figures
.control
ac lin 1 $target_hz $target_hz
set f0_plot = "$curplot"
let gain_db = db(v(rf_out)/v(rf_in))
let s11_db = db(2*v(rf_in) - 1)
set gain_f0 = "$&gain_db"
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"

let third_hz = 3*$target_hz
ac lin 1 $&third_hz $&third_hz
let hr3_db = $gain_f0 - db(v(rf_out)/v(rf_in))
echo "hr3_db = $&hr3_db"
.endc
