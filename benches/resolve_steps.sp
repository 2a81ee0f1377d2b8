* follower, detector and comparator as the macro connects them, at the rf_out levels that the
* levels deck found; the stage is its thevenin source, the tone behind the stage's own load device
.param f0=830e6 high_emf={level_high} low_emf={level_low}
vsupply vdd 0 {vdd}

* codes of 200 ns from 210 ns, after the logic's 200 ns of detector settling
* high end: 0 b 1.00, 1 a 1.03 (a wins), 2 b 1.0609 (b wins)
* low end, a new search: 3 b 1.00, 4 a 0.97, 5 a 0.6, 6 a 0.8, 7 a 0.9, 8 a 0.95, 9 a 0.97,
* 10 a 1.03 (a wins over the level that b has held for seven codes)
vlevel level 0 pwl(0 {high_emf} 410n {high_emf} 411n {1.03*high_emf} 610n {1.03*high_emf}
+ 611n {1.0609*high_emf} 810n {1.0609*high_emf} 811n {low_emf} 1010n {low_emf} 1011n {0.97*low_emf}
+ 1210n {0.97*low_emf} 1211n {0.6*low_emf} 1410n {0.6*low_emf} 1411n {0.8*low_emf} 1610n {0.8*low_emf}
+ 1611n {0.9*low_emf} 1810n {0.9*low_emf} 1811n {0.95*low_emf} 2010n {0.95*low_emf} 2011n {0.97*low_emf}
+ 2210n {0.97*low_emf} 2211n {1.03*low_emf})
rlevel level 0 1meg
btone emf 0 v={vdd}+v(level)*sin(2*pi*{f0}*time)
xload emf stage_out 0 rppd w=10u l=1.7u m=1 b=0
iref vdd iref 100u
xbias iref 0 bias
xfollower stage_out iref rf_out vdd 0 follower
cmixer rf_out 0 0.5p

* a larger tone pulls a held level lower, so hold_b on the plus input reads a as the higher level
xdetector rf_out det_en track_a track_b hold_a hold_b vdd 0 detector
xcomparator hold_b hold_a cmp_clk cmp_out vdd 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1

* control as the search logic drives it, through kit buffers with 100 ps edges
ven en_drive 0 pwl(0 0 10n 0 10.1n {vdd})
vtrack_a track_a_drive 0 pwl(0 0 410n 0 410.1n {vdd} 570n {vdd} 570.1n 0
+ 1010n 0 1010.1n {vdd} 1170n {vdd} 1170.1n 0 1210n 0 1210.1n {vdd} 1370n {vdd} 1370.1n 0
+ 1410n 0 1410.1n {vdd} 1570n {vdd} 1570.1n 0 1610n 0 1610.1n {vdd} 1770n {vdd} 1770.1n 0
+ 1810n 0 1810.1n {vdd} 1970n {vdd} 1970.1n 0 2010n 0 2010.1n {vdd} 2170n {vdd} 2170.1n 0
+ 2210n 0 2210.1n {vdd} 2370n {vdd} 2370.1n 0)
vtrack_b track_b_drive 0 pwl(0 0 210n 0 210.1n {vdd} 370n {vdd} 370.1n 0
+ 610n 0 610.1n {vdd} 770n {vdd} 770.1n 0 810n 0 810.1n {vdd} 970n {vdd} 970.1n 0)
vclock clock_drive 0 pulse(0 {vdd} 390n 0.1n 0.1n 20n 200n)
xen det_en en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

* klu solver, a sixth faster. A truncation error tolerance of 12 (7 by default) takes a quarter off
* the run, and moves the held-level steps by at most 0.2 mV at ss_hot and ff_hot
.option klu trtol=12

.control
set num_threads=1

* a first transient at the high level scales the emf for the follower's gain
save v(rf_out)
tran 100p 100n 0 100p
meas tran first_pp pp v(rf_out) from=60n to=100n
let high = 2*$level_high*$level_high/first_pp
let low = high*$level_low/$level_high
alterparam high_emf=$&high
alterparam low_emf=$&low
reset
save v(hold_a) v(hold_b) v(cmp_out) v(rf_out)
tran 100p 2410n 0 100p

* rf_out as the detector sees it, code 0 and code 3
meas tran high_pp pp v(rf_out) from=300n to=370n
meas tran low_pp pp v(rf_out) from=900n to=970n
let rf_high_mv = 500*high_pp
let rf_low_mv = 500*low_pp
echo "rf_high_mv = $&rf_high_mv"
echo "rf_low_mv = $&rf_low_mv"

* comparator input, in_p minus in_n, just before each strobe, and cmp_out as the logic reads it
let input = v(hold_b) - v(hold_a)
let expect = 0*vector(11)
let expect[1] = 1
let expect[10] = 1
let wrong_decisions = 0
let cmp_margin_mv = 1e3
foreach code 1 2 4 5 6 7 8 9 10
  let strobe = 388e-9 + 200e-9*$code
  let read = 409e-9 + 200e-9*$code
  meas tran diff find input at=$&strobe
  meas tran out find v(cmp_out) at=$&read
  let high_wins = out gt 0.6
  if high_wins ne expect[$code]
    let wrong_decisions = wrong_decisions + 1
  end
  let margin = 1e3*diff*(2*expect[$code] - 1)
  if margin < cmp_margin_mv
    let cmp_margin_mv = margin
  end
end
echo "wrong_decisions = $&wrong_decisions"
echo "cmp_margin_mv = $&cmp_margin_mv"

* 3% steps at both ends, as held just before the strobe
meas tran a_high find v(hold_a) at=788n
meas tran b_high find v(hold_b) at=788n
meas tran a_low find v(hold_a) at=1188n
meas tran b_low find v(hold_b) at=1188n
let step_high_mv = 1e3*(a_high - b_high)
let step_low_mv = 1e3*(a_low - b_low)
echo "step_high_mv = $&step_high_mv"
echo "step_low_mv = $&step_low_mv"

* level held on b from the end of its track in code 3 to the last strobe, 1.42 us later
meas tran held_first find v(hold_b) at=975n
meas tran held_last find v(hold_b) at=2388n
let hold_droop_mv = 1e3*abs(held_last - held_first)
echo "hold_droop_mv = $&hold_droop_mv"
.endc
