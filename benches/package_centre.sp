package centre bench: peak of the gain from the source after the code search, in the package
* package_end of -1 or 1 puts the rf_in and lg bonds and the coil at the low or the high end together
.include ../spice/rx.sp
.include include/board.sp
.include include/package.sp
.include include/rx_idle.sp
vtone tone 0 0
.param package_end=1
.param bond_rf_in={0.5 + 0.1*package_end} bond_lg={1.0 + 0.2*package_end} coil_error={0.02*package_end}

* klu solver, a sixth faster on the whole chain
.option klu
.include include/code_search.sp

.control
let sweep_start = 0.92*$target_hz
let sweep_stop = 1.08*$target_hz
set sweep_start = "$&sweep_start"
set sweep_stop = "$&sweep_stop"
ac lin 321 $sweep_start $sweep_stop
let source_gain = 2*mag(v(rf_out))
let slope = deriv(source_gain)
meas ac peak_hz when slope=0 fall=1
let centre_error_pct = 100*abs(peak_hz - $target_hz)/$target_hz
echo "centre_error_pct = $&centre_error_pct"
.endc
.end
