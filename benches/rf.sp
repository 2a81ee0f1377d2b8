rf bench: pad gain, hr3 and s11 at the searched code
* gain rows read the pad frame v(rf_out)/v(rf_in); the code search reads the source frame
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0

* a second core with rf_in grounded, every switch open and the stage unbiased
vprobe probe_lg 0 dc 0 ac 1
xoff 0 probe_lg vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 core

* klu solver, a sixth faster on the whole chain
.option klu
.include include/code_search.sp
.include include/pad_figures.sp

.control
setplot $f0_plot
let offseg_shunt_us = 1e6*real(-i(vprobe))
echo "offseg_shunt_us = $&offseg_shunt_us"
.endc
.end
