detector_block bench: envelope detector and comparator on a stand-in for the follower
* the tone at rf_out comes from a 50 ohm source into the 0.5 pF mixer load, so the
* levels below are peak volts at rf_out (the detector's own frame, not a gain frame)
.param f0=830e6 en_idle=0 first=0.04 held=0.06

* supplies: detector and comparator apart from the bench buffers
vsupply vdd 0 {vdd}
vdetector vdd_det 0 {vdd}

* staircase from 40 mV in 1 dB steps, 150 ns each from 200 ns, tracked on a;
* then b tracks the held level and keeps it through seven strobes while a sees 0.8 of it
btone emf 0 v=0.5+(time<2600n ? {first}*pow(1.122, max(0, floor((time-200n)/150n))) : {held}*(time<3000n ? 1 : 0.8))
+ *sin(2*pi*{f0}*time)
vac_drive emf_ac emf dc 0 ac 1
rsource emf_ac rf_out 50
cmixer rf_out 0 0.5p
ihold_probe 0 hold_a dc 0 ac 1

xdetector rf_out det_en track_a track_b hold_a hold_b vdd_det 0 detector
xcomparator hold_b hold_a cmp_clk cmp_out vdd_det 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1

* comparator at the end of an evaluation, for its input capacitance
vprobe_p probe_p 0 dc 0.8 ac 1
vprobe_n probe_n 0 dc 0.79
xprobe probe_p probe_n vdd probe_out vdd 0 strongarm

* control as the search logic drives it, through kit buffers with 100 ps edges
ven en_drive 0 pwl(0 {en_idle*vdd} 10n {en_idle*vdd} 10.1n {vdd} 4400n {vdd} 4400.1n 0)
vtrack_a track_a_drive 0 pwl(0 0 200n 0 200.1n {vdd} 2600n {vdd} 2600.1n 0
+ 3000n 0 3000.1n {vdd} 3160n {vdd} 3160.1n 0 3200n 0 3200.1n {vdd} 3360n {vdd} 3360.1n 0
+ 3400n 0 3400.1n {vdd} 3560n {vdd} 3560.1n 0 3600n 0 3600.1n {vdd} 3760n {vdd} 3760.1n 0
+ 3800n 0 3800.1n {vdd} 3960n {vdd} 3960.1n 0 4000n 0 4000.1n {vdd} 4160n {vdd} 4160.1n 0
+ 4200n 0 4200.1n {vdd} 4360n {vdd} 4360.1n 0)
vtrack_b track_b_drive 0 pwl(0 0 2800n 0 2800.1n {vdd} 2960n {vdd} 2960.1n 0)
vclock clock_drive 0 pulse(0 {vdd} 2980n 0.1n 0.1n 20n 200n)
xen det_en en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a track_a_drive vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

.control
set num_threads=1
save v(hold_a) v(hold_b) v(cmp_out) v(cmp_clk) i(vdetector)
tran 100p 4500n 0 100p

* receive mode: tone present, detector disabled again after the search, because the
* operating point leaves the comparator's output latch between its two states
meas tran receive_current avg i(vdetector) from=4450n to=4495n
let receive_na = -1e9*receive_current
echo "receive_na = $&receive_na"
meas tran trim_current avg i(vdetector) from=300n to=340n
let trim_ua = -1e6*trim_current
echo "trim_ua = $&trim_ua"

* held level at the end of each step of the staircase
let level_v = 0*vector(16)
let held_v = 0*vector(16)
let step = 0
while step < 16
  let at = 200e-9 + 150e-9*step + 145e-9
  meas tran level_held find v(hold_a) at=$&at
  let held_v[step] = level_held
  let level_v[step] = 0.04*1.122^step
  let step = step + 1
end
print held_v

* range: lowest level whose 3% step moves the hold by 6 mV, and highest one that still
* does so above 0.4 V, both interpolated on a log scale of the level
let range_low_mv = 0
let range_high_mv = 0
let step = 0
while step < 14
  let below = 1e3*(held_v[step] - held_v[step + 1])*log(1.03)/log(1.122)
  let above = 1e3*(held_v[step + 1] - held_v[step + 2])*log(1.03)/log(1.122)
  let middle = 1e3*sqrt(level_v[step]*level_v[step + 1])
  if range_low_mv = 0
    if above >= 6
      if below < 6
        let range_low_mv = middle*1.122^((ln(6) - ln(below))/(ln(above) - ln(below)))
      end
    end
  end
  if held_v[step + 1] < 0.4
    if range_high_mv = 0
      let range_high_mv = 1e3*level_v[step]*1.122^((held_v[step] - 0.4)/(held_v[step] - held_v[step + 1]))
    end
  end
  let step = step + 1
end
* a staircase that never reaches 0.4 V leaves its top level as a lower bound
if range_high_mv = 0
  let range_high_mv = 1e3*level_v[15]
end
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"

* droop of the level held on b over 1.4 us, with the comparator strobed at every code
meas tran held_first find v(hold_b) at=2965n
meas tran held_last find v(hold_b) at=4378n
let hold_droop_mv = 1e3*abs(held_last - held_first)
echo "hold_droop_mv = $&hold_droop_mv"

* cmp_out must stay low while a sees 0.8 of the held level
let wrong_decisions = 0
let strobe = 0
while strobe < 7
  let at = 3199e-9 + 200e-9*strobe
  meas tran out find v(cmp_out) at=$&at
  let wrong_decisions = wrong_decisions + (out gt 0.6)
  let strobe = strobe + 1
end
echo "wrong_decisions = $&wrong_decisions"

* decision time, from the clock edge to cmp_out, where b first wins
meas tran out_delay trig v(cmp_clk) val=0.6 rise=1 td=3170n targ v(cmp_out) val=0.6 fall=1 td=3170n
let out_delay_ns = 1e9*out_delay
echo "out_delay_ns = $&out_delay_ns"

* input capacitance on rf_out, detector disabled, less the 0.5 pF load; the hold capacitor
* with its track gates open and the comparator in reset; the comparator's input at the end
* of an evaluation, where it is largest
alterparam en_idle=1
reset
ac lin 1 830e6 830e6
let admittance = (v(emf_ac) - v(rf_out))/(50*v(rf_out))
let cin_ff = 1e15*(imag(admittance)/(2*pi*830e6) - 0.5e-12)
let hold_cap_ff = 1e15/(2*pi*830e6*mag(v(hold_a)))
let cmp_cin_ff = -1e15*imag(i(vprobe_p))/(2*pi*830e6)
print cin_ff hold_cap_ff cmp_cin_ff
.endc
.end
