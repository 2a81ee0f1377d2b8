rf bench: pad gain, hr3 and s11 at the searched code
* gain rows read the pad frame v(rf_out)/v(rf_in); the code search reads the source frame
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0

* a second core with rf_in grounded, every switch open and the stage unbiased
vprobe probe_lg 0 dc 0 ac 1
xoff 0 probe_lg vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 core

* klu solver, a sixth faster on the whole chain
.option klu
.include include/code_search.sp

.control
ac lin 1 $target_hz $target_hz
let gain_db = db(v(rf_out)/v(rf_in))
let s11_db = db(2*v(rf_in) - 1)
let offseg_shunt_us = 1e6*real(-i(vprobe))
set gain_f0 = "$&gain_db"
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
echo "offseg_shunt_us = $&offseg_shunt_us"

let third_hz = 3*$target_hz
ac lin 1 $&third_hz $&third_hz
let hr3_db = $gain_f0 - db(v(rf_out)/v(rf_in))
echo "hr3_db = $&hr3_db"
.endc
.end
