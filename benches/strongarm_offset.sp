strongarm_offset bench: input offset of the comparator from a staircase about the held level
* differential steps of 0.5 mV from -6 mV to +6 mV, 30 ns each, about the level that the detector
* holds at the lowest trim level (0.75 of the supply). Each step gets one strobe of 20 ns, as the
* search logic holds the clock high for one 50 MHz cycle, and is read just before its strobe falls.
* The 10 ns of reset between strobes gives the same offsets as 20 ns. With 5 ns the previous
* decision still moves the offset by 0.5 mV.
vsupply vdd 0 {vdd}
vdiff diff 0 pwl(0n -6m 30n -6m 30.1n -5.5m 60n -5.5m 60.1n -5m 90n -5m 90.1n -4.5m 120n -4.5m
+ 120.1n -4m 150n -4m 150.1n -3.5m 180n -3.5m 180.1n -3m 210n -3m 210.1n -2.5m 240n -2.5m
+ 240.1n -2m 270n -2m 270.1n -1.5m 300n -1.5m 300.1n -1m 330n -1m 330.1n -0.5m 360n -0.5m
+ 360.1n 0m 390n 0m 390.1n 0.5m 420n 0.5m 420.1n 1m 450n 1m 450.1n 1.5m 480n 1.5m 480.1n 2m
+ 510n 2m 510.1n 2.5m 540n 2.5m 540.1n 3m 570n 3m 570.1n 3.5m 600n 3.5m 600.1n 4m 630n 4m
+ 630.1n 4.5m 660n 4.5m 660.1n 5m 690n 5m 690.1n 5.5m 720n 5.5m 720.1n 6m 750n 6m)
bin_p in_p 0 v={0.75*vdd}+0.5*v(diff)
bin_n in_n 0 v={0.75*vdd}-0.5*v(diff)

xcomparator in_p in_n cmp_clk cmp_out vdd 0 strongarm
cload cmp_out 0 2f

* clock with 0.2 ns edges through the output resistance of a small driver
vclock clock_drive 0 pulse(0 {vdd} 5n 0.2n 0.2n 19.8n 30n)
rclock clock_drive cmp_clk 300

.control
set num_threads=1
save v(diff) v(cmp_out)
tran 50p 750n 0 200p

* out is high where in_p wins; the offset lies halfway between the last low and the first high
let low_decisions = 0
let high_decisions = 0
let changes = 0
let last = 0
let step = 0
while step < 25
  let read = 30e-9*step + 24.5e-9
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
echo "low_decisions = $&low_decisions"
echo "high_decisions = $&high_decisions"
echo "decision_changes = $&changes"

* an offset outside the staircase gives no figure, so the run fails
if changes > 0
  let offset_mv = -6 + 0.5*low_decisions - 0.25
  echo "offset_mv = $&offset_mv"
end
.endc
.end
