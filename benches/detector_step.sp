detector_step bench: held levels for a 3% step of the tone either way, at the lowest level of the trim
* tone from a 50 ohm source into the 0.5 pF mixer load, in peak volts at rf_out as in the
* detector's block bench. The trim meets at least 83.4 mV peak on rf_out at every corner, so the
* step is taken from 80 mV. In codes of 200 ns as the search logic times them, b holds the level,
* then a tracks 1.03 of it from idle; a second run steps to 0.97 instead.
.param f0=830e6 level=0.08 step=0.03
vsupply vdd 0 {vdd}

vlevel tone_level 0 pwl(0 {level} 410n {level} 411n {(1+step)*level})
rlevel tone_level 0 1meg
btone emf 0 v=0.5+v(tone_level)*sin(2*pi*{f0}*time)
rsource emf rf_out 50
cmixer rf_out 0 0.5p

xdetector rf_out det_en track_a track_b hold_a hold_b vdd 0 detector

* the comparator's input pair as kit devices, in reset with drains and tail precharged to vdd
xinput_p vdd hold_b vdd 0 sg13_lv_nmos w=32u l=2u ng=8 m=1
xinput_n vdd hold_a vdd 0 sg13_lv_nmos w=32u l=2u ng=8 m=1

ven det_en 0 pwl(0 0 10n 0 10.1n {vdd})
vtrack_b track_b 0 pwl(0 0 210n 0 210.1n {vdd} 370n {vdd} 370.1n 0)
vtrack_a track_a 0 pwl(0 0 410n 0 410.1n {vdd} 570n {vdd} 570.1n 0)

.control
set num_threads=1
save v(hold_a) v(hold_b)

* a larger tone pulls the held level lower, so b reads above a after the step up
tran 100p 610n 0 100p
meas tran up_b find v(hold_b) at=605n
meas tran up_a find v(hold_a) at=605n
let up_mv = 1e3*(up_b - up_a)
let held_mv = 1e3*up_b
echo "up_mv = $&up_mv"
echo "held_mv = $&held_mv"
set up_value = $&up_mv

alterparam step=-0.03
reset
tran 100p 610n 0 100p
meas tran down_b find v(hold_b) at=605n
meas tran down_a find v(hold_a) at=605n
let down_mv = 1e3*(down_a - down_b)
echo "down_mv = $&down_mv"

let step_mv = $up_value
if down_mv < step_mv
  let step_mv = down_mv
end
echo "step_mv = $&step_mv"
.endc
.end
