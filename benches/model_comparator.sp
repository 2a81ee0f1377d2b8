* comparator alone: a differential staircase about the held level, one strobe a step
* from -4 mV to +4 mV in 0.5 mV steps of 20 ns, read just before the strobe falls
vsupply vdd 0 {vdd}
* steps with 100 ps edges, because a floor() staircase stopped the run on a too small step
vdiff diff 0 pwl(0n -4m 20n -4m 20.1n -3.5m 40n -3.5m 40.1n -3m 60n -3m 60.1n -2.5m 80n -2.5m
+ 80.1n -2m 100n -2m 100.1n -1.5m 120n -1.5m 120.1n -1m 140n -1m 140.1n -0.5m 160n -0.5m 160.1n 0m
+ 180n 0m 180.1n 0.5m 200n 0.5m 200.1n 1m 220n 1m 220.1n 1.5m 240n 1.5m 240.1n 2m 260n 2m
+ 260.1n 2.5m 280n 2.5m 280.1n 3m 300n 3m 300.1n 3.5m 320n 3.5m 320.1n 4m 340n 4m)
bin_p in_p 0 v={common_level}+0.5*v(diff)
bin_n in_n 0 v={common_level}-0.5*v(diff)

xcomparator in_p in_n cmp_clk cmp_out vdd 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1
vclock clock_drive 0 pulse(0 {vdd} 5n 0.1n 0.1n 10n 20n)
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

.option klu
.control
set num_threads=1
save v(diff) v(cmp_out)
tran 50p 340n 0 1n
echo "comparator_steps = 17"
let step = 0
while step < 17
  let read = 20e-9*step + 14.5e-9
  meas tran step_diff find v(diff) at=$&read
  meas tran step_out find v(cmp_out) at=$&read
  echo "comparator_step $&step_diff $&step_out"
  let step = step + 1
end
.endc
