detector_block bench: envelope detector and comparator on a stand-in for the follower
* the tone at rf_out comes from a 50 ohm source into the 0.5 pF mixer load, so the
* levels below are peak volts at rf_out (the detector's own frame, not a gain frame)
.param amp=0.14 f0=830e6 en_idle=0

* supplies: detector and comparator apart from the bench buffers
vsupply vdd 0 {vdd}
vdetector vdd_det 0 {vdd}

* tone level per code, relative to the first code
* 1: 1.00 on a, 2: +3% on b, 3: -3% on a, 4: +3% on a, 5: -3% on b, 6: 0.80 on b, 7: back to code 4's level on b
vlevel level 0 pwl(0 1 400n 1 401n 1.03 600n 1.03 601n 0.9991 800n 0.9991 801n 1.0609
+ 1000n 1.0609 1001n 1.0291 1200n 1.0291 1201n 0.8 1400n 0.8 1401n 1.0609)
rlevel level 0 1meg
btone emf 0 v=0.5+{amp}*v(level)*sin(2*pi*{f0}*time)
vac_drive emf_ac emf dc 0 ac 1
rsource emf_ac rf_out 50
cmixer rf_out 0 0.5p

xdetector rf_out det_en track_a track_b hold_a hold_b vdd_det 0 detector
xcomparator hold_b hold_a cmp_clk cmp_out vdd_det 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1

* control as the search logic drives it, through kit buffers with 100 ps edges
ven en_drive 0 pwl(0 {en_idle*vdd} 10n {en_idle*vdd} 10.1n {vdd})
vtrack_a track_a_drive 0 pwl(0 0 202n 0 202.1n {vdd} 342n {vdd} 342.1n 0
+ 602n 0 602.1n {vdd} 742n {vdd} 742.1n 0 802n 0 802.1n {vdd} 942n {vdd} 942.1n 0)
vtrack_b track_b_drive 0 pwl(0 0 402n 0 402.1n {vdd} 542n {vdd} 542.1n 0
+ 1002n 0 1002.1n {vdd} 1142n {vdd} 1142.1n 0 1202n 0 1202.1n {vdd} 1342n {vdd} 1342.1n 0
+ 1402n 0 1402.1n {vdd} 1542n {vdd} 1542.1n 0)
vclock clock_drive 0 pulse(0 {vdd} 350n 0.1n 0.1n 10n 200n)
xen det_en en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

.control
set num_threads=1
save v(hold_a) v(hold_b) v(cmp_out) v(cmp_clk) v(xcomparator.latch_p) v(xcomparator.latch_n)
+ v(xdetector.out) i(vdetector)
tran 50p 1600n

* receive mode: tone present, detector disabled
meas tran receive_current avg i(vdetector) from=2n to=9n
let receive_na = -1e9*receive_current
echo "receive_na = $&receive_na"
meas tran trim_current avg i(vdetector) from=600n to=740n
let trim_ua = -1e6*trim_current
echo "trim_ua = $&trim_ua"

* held levels just before each strobe
meas tran a2 find v(hold_a) at=548n
meas tran b2 find v(hold_b) at=548n
meas tran a3 find v(hold_a) at=748n
meas tran b3 find v(hold_b) at=748n
meas tran a4 find v(hold_a) at=948n
meas tran b4 find v(hold_b) at=948n
meas tran a5 find v(hold_a) at=1148n
meas tran b5 find v(hold_b) at=1148n
meas tran a7 find v(hold_a) at=1548n
meas tran b7 find v(hold_b) at=1548n
* rectifier output while code 3 tracks, to check its headroom
meas tran det_out_v find v(xdetector.out) at=700n

* a larger tone pulls out down, so the stronger code holds the lower voltage
let step_up_mv = 1e3*min(a2 - b2, b4 - a4)
let step_down_mv = 1e3*min(a3 - b3, b5 - a5)
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"

* code 7 tracks code 4's level after a fall to 0.8, so the difference is the settling error
let settle_mv = 1e3*(b7 - a7)
echo "settle_mv = $&settle_mv"

* decisions: cmp_out high when the level held on a is the higher
meas tran out2 find v(cmp_out) at=590n
meas tran out3 find v(cmp_out) at=790n
meas tran out4 find v(cmp_out) at=990n
meas tran out5 find v(cmp_out) at=1190n
let wrong = (out2 gt 0.6) + (out3 gt 0.6) + (out4 lt 0.6) + (out5 lt 0.6)
echo "wrong_decisions = $&wrong"

* decision time from the clock edge to cmp_out, at code 4 where it rises
meas tran out_delay trig v(cmp_clk) val=0.6 rise=1 td=940n targ v(cmp_out) val=0.6 rise=1 td=940n
let out_delay_ns = 1e9*out_delay
echo "out_delay_ns = $&out_delay_ns"

* input capacitance on rf_out, detector enabled, less the 0.5 pF load
alterparam en_idle=1
reset
ac lin 1 830e6 830e6
let admittance = (v(emf_ac) - v(rf_out))/(50*v(rf_out))
let cin_ff = 1e15*(imag(admittance)/(2*pi*830e6) - 0.5e-12)
print cin_ff
.endc
.end
