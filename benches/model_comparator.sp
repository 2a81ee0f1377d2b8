* comparator alone: a differential staircase about the held level, one strobe a step
* from -4 mV to +4 mV in 0.5 mV steps of 40 ns, read just before the strobe falls
vsupply vdd 0 {vdd}
* steps with 100 ps edges, because a floor() staircase stopped the run on a too small step
vdiff diff 0 pwl(0n -4m 40n -4m 40.1n -3.5m 80n -3.5m 80.1n -3m 120n -3m 120.1n -2.5m 160n -2.5m
+ 160.1n -2m 200n -2m 200.1n -1.5m 240n -1.5m 240.1n -1m 280n -1m 280.1n -0.5m 320n -0.5m 320.1n 0m
+ 360n 0m 360.1n 0.5m 400n 0.5m 400.1n 1m 440n 1m 440.1n 1.5m 480n 1.5m 480.1n 2m 520n 2m
+ 520.1n 2.5m 560n 2.5m 560.1n 3m 600n 3m 600.1n 3.5m 640n 3.5m 640.1n 4m 680n 4m)
bin_p in_p 0 v={common_level}+0.5*v(diff)
bin_n in_n 0 v={common_level}-0.5*v(diff)

xcomparator in_p in_n cmp_clk cmp_out vdd 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1
vclock clock_drive 0 pulse(0 {vdd} 10n 0.1n 0.1n 20n 40n)
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

.option klu
.control
set num_threads=1
save v(diff) v(cmp_out)
tran 50p 680n 0 1n
echo "comparator_steps = 17"
let step = 0
while step < 17
  let read = 40e-9*step + 29.5e-9
  meas tran step_diff find v(diff) at=$&read
  meas tran step_out find v(cmp_out) at=$&read
  echo "comparator_step $&step_diff $&step_out"
  let step = step + 1
end
.endc
