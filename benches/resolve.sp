resolve bench: detector and comparator decisions on 3% level steps through the whole chain
* the tone is applied at the rf pad through 50 ohm and the coil, band 1 at code 4
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/trim_tone.sp

* three times faster than the project's reltol of 1e-4, and the decisions read here are 10 mV apart
.option reltol=1e-3

* tone level relative to the first comparison, stepped at the source on zero crossings
* 1: 1.00 on a, 2: +3% on b, 3: -3% on a, 4: +3% on a, 5: -3% on b
vlevel level 0 pwl(0 1 400n 1 401n 1.03 600n 1.03 601n 0.9991 800n 0.9991 801n 1.0609
+ 1000n 1.0609 1001n 1.0291)
rlevel level 0 1meg
btone tone 0 v={sqrt(0.4*pow(10, trim_tone_dbm/10))}*v(level)*sin(2*pi*{f0}*time)

* control as the search logic drives it, through kit buffers with 100 ps edges
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
vtrack_a track_a_drive 0 pwl(0 0 202n 0 202.1n {vdd} 342n {vdd} 342.1n 0
+ 602n 0 602.1n {vdd} 742n {vdd} 742.1n 0 802n 0 802.1n {vdd} 942n {vdd} 942.1n 0)
vtrack_b track_b_drive 0 pwl(0 0 402n 0 402.1n {vdd} 542n {vdd} 542.1n 0 1002n 0 1002.1n {vdd} 1142n
+ {vdd} 1142.1n 0)
vclock clock_drive 0 pwl(0 0 350n 0 350.1n {vdd} 360n {vdd} 360.1n 0 550n 0 550.1n {vdd} 560n {vdd}
+ 560.1n 0 750n 0 750.1n {vdd} 760n {vdd} 760.1n 0 950n 0 950.1n {vdd} 960n {vdd} 960.1n 0 1150n 0
+ 1150.1n {vdd} 1160n {vdd} 1160.1n 0)
xen det_en en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1

.control
set num_threads=1
set xtrtol=7
save v(xrx.hold_a) v(xrx.hold_b) v(cmp_out)
tran 100p 1200n 0 100p

* comparator input, in_p minus in_n, just before each strobe
let input = v(xrx.hold_b) - v(xrx.hold_a)
meas tran diff2 find input at=548n
meas tran diff3 find input at=748n
meas tran diff4 find input at=948n
meas tran diff5 find input at=1148n

* cmp_out must be high exactly when the level held on a is the higher
meas tran out2 find v(cmp_out) at=590n
meas tran out3 find v(cmp_out) at=790n
meas tran out4 find v(cmp_out) at=990n
meas tran out5 find v(cmp_out) at=1190n
let wrong_decisions = (out2 gt 0.6) + (out3 gt 0.6) + (out4 lt 0.6) + (out5 lt 0.6)
echo "wrong_decisions = $&wrong_decisions"

let det_step_mv = 1e3*min(min(abs(diff2), abs(diff3)), min(abs(diff4), abs(diff5)))
echo "det_step_mv = $&det_step_mv"

* margin: the input on the side of the right decision, least over the four strobes,
* so it is negative where a decision went wrong; it does not subtract the offset
let margin_low = min(-diff2, -diff3)
let margin_high = min(diff4, diff5)
let cmp_margin_mv = 1e3*min(margin_low, margin_high)
echo "cmp_margin_mv = $&cmp_margin_mv"
.endc
.end
