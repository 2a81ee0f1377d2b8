* amplifier alone: the stage from its gate to rf_out, with the receive-mode loads on rf_out
* lg is driven, so the bank and the coil play no part
vsupply vdd 0 {vdd}
iref vdd iref 100u
vdrive lg 0 dc 0 ac 1

xcore 0 lg stage_out iref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 core
xbias iref 0 bias
xdecap vdd 0 decap
xfollower stage_out iref rf_out vdd 0 follower
cmixer rf_out 0 0.5p
xdetector rf_out 0 0 0 hold_a hold_b vdd 0 detector

.option klu noopiter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(xcore.gate)
ac lin $points $sweep_start $sweep_stop
let gain = mag(v(rf_out)/v(xcore.gate))
wrdata amplifier gain
.endc
