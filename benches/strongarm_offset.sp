strongarm_offset bench: input offset of the comparator from a staircase about the held level
* differential steps of 0.25 mV from -5 mV to +5 mV, 40 ns each with one strobe of 20 ns as the
* chain's clock gives it, about the level
* that the detector holds at the lowest trim level (0.75 of the supply); each step is read just
* before its strobe falls
vsupply vdd 0 {vdd}
vdiff diff 0 pwl(0n -5m 40n -5m 40.1n -4.75m 80n -4.75m 80.1n -4.5m 120n -4.5m 120.1n -4.25m
+ 160n -4.25m 160.1n -4m 200n -4m 200.1n -3.75m 240n -3.75m 240.1n -3.5m 280n -3.5m 280.1n -3.25m
+ 320n -3.25m 320.1n -3m 360n -3m 360.1n -2.75m 400n -2.75m 400.1n -2.5m 440n -2.5m 440.1n -2.25m
+ 480n -2.25m 480.1n -2m 520n -2m 520.1n -1.75m 560n -1.75m 560.1n -1.5m 600n -1.5m 600.1n -1.25m
+ 640n -1.25m 640.1n -1m 680n -1m 680.1n -0.75m 720n -0.75m 720.1n -0.5m 760n -0.5m 760.1n -0.25m
+ 800n -0.25m 800.1n 0m 840n 0m 840.1n 0.25m 880n 0.25m 880.1n 0.5m 920n 0.5m 920.1n 0.75m
+ 960n 0.75m 960.1n 1m 1000n 1m 1000.1n 1.25m 1040n 1.25m 1040.1n 1.5m 1080n 1.5m 1080.1n 1.75m 1120n 1.75m
+ 1120.1n 2m 1160n 2m 1160.1n 2.25m 1200n 2.25m 1200.1n 2.5m 1240n 2.5m 1240.1n 2.75m 1280n 2.75m 1280.1n 3m
+ 1320n 3m 1320.1n 3.25m 1360n 3.25m 1360.1n 3.5m 1400n 3.5m 1400.1n 3.75m 1440n 3.75m 1440.1n 4m 1480n 4m
+ 1480.1n 4.25m 1520n 4.25m 1520.1n 4.5m 1560n 4.5m 1560.1n 4.75m 1600n 4.75m 1600.1n 5m 1640n 5m)
bin_p in_p 0 v={0.75*vdd}+0.5*v(diff)
bin_n in_n 0 v={0.75*vdd}-0.5*v(diff)

xcomparator in_p in_n cmp_clk cmp_out vdd 0 strongarm
cload cmp_out 0 2f
vclock cmp_clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 20n 40n)

.control
set num_threads=1
save v(diff) v(cmp_out)
tran 50p 1640n 0 100p

* out is high where in_p wins; the offset lies halfway between the last low and the first high
let low_decisions = 0
let high_decisions = 0
let changes = 0
let last = 0
let step = 0
while step < 41
  let read = 40e-9*step + 29.5e-9
  meas tran step_out find v(cmp_out) at=$&read
  let high = step_out gt 0.5
  let high_decisions = high_decisions + high
  let low_decisions = low_decisions + 1 - high
  if step > 0
    let changes = changes + abs(high - last)
  end
  let last = high
  let step = step + 1
end
let offset_mv = -5 + 0.25*low_decisions - 0.125
echo "low_decisions = $&low_decisions"
echo "high_decisions = $&high_decisions"
echo "decision_changes = $&changes"
echo "offset_mv = $&offset_mv"
.endc
.end
