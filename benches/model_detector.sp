* detector alone at the trim tone: a tracks the top level after the search's 200 ns of
* settling, then b tracks a lower level through one code, as the search times them
.include include/trim_tone.sp
.param tone_emf={sqrt(0.4*10^(trim_tone_dbm/10))}
.param level_top={top_gain*tone_emf}
vsupply vdd 0 {vdd}
vtone_emf tone_emf 0 {tone_emf}
rtone_emf tone_emf 0 1meg

* the detector is ac-coupled, so rf_out needs no dc level of its own
brf rf_out 0 v={level_top}*(time < 370n ? 1 : {lower_ratio})*sin(2*pi*{f0}*time)
xdetector rf_out det_en track_a track_b hold_a hold_b vdd 0 detector

ven det_en 0 pwl(0 0 10n 0 10.1n {vdd})
vtrack_a track_a 0 pwl(0 0 210n 0 210.1n {vdd} 370n {vdd} 370.1n 0)
vtrack_b track_b 0 pwl(0 0 410n 0 410.1n {vdd} 570n {vdd} 570.1n 0)

* eight steps a period and a reltol of 1e-3 move the level difference by 0.4%
.option klu reltol=1e-3
.control
set num_threads=1
save v(hold_a) v(hold_b) v(tone_emf)
tran $step 580n 0 $step
meas tran tone_emf find v(tone_emf) at=1n
meas tran top_held find v(hold_a) at=375n
meas tran lower_held find v(hold_b) at=575n
echo "tone_emf = $&tone_emf"
echo "top_held = $&top_held"
echo "lower_held = $&lower_held"
.endc
