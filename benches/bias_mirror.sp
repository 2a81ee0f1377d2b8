bias bench: current of a follower tail leg mirrored from the drawn diode, against 25 times the reference
vsupply vdd 0 {vdd}
iref vdd iref 100u
xdut iref 0 bias

* the leg's drain sits at the follower's output, set by a kit copy of the follower device with its
* gate at vdd as the gate feed holds it
xfollower_device vdd vdd leg_drain 0 sg13_lv_nmos w=100u l=0.13u ng=25 m=1
vsense leg_drain leg 0
xleg leg iref 0 0 sg13_lv_nmos w=100u l=0.13u ng=25 m=1

* a second leg with its drain at the diode's, for the ratio alone
ematched matched_drain 0 iref 0 1
vmatched matched_drain matched 0
xmatched matched iref 0 0 sg13_lv_nmos w=100u l=0.13u ng=25 m=1

.control
set num_threads=1
op
let leg_ua = i(vsense)*1e6
let drain_v = v(leg)
let gate_v = v(iref)
let error_pct = 100*(i(vsense)/(25*100e-6) - 1)
let matched_pct = 100*(i(vmatched)/(25*100e-6) - 1)
echo "bias_gate_v = $&gate_v"
echo "bias_leg_drain_v = $&drain_v"
echo "bias_leg_ua = $&leg_ua"
echo "bias_mirror_error_pct = $&error_pct"
echo "bias_matched_error_pct = $&matched_pct"
.endc
.end
