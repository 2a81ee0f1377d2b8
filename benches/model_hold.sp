* level held on a through the seven codes after code 0, from its release at 0 ns
* the tone is off, so b tracks the detector's rest level and the track gates of a see
* the widest gap a search can give them
vsupply vdd 0 {vdd}
.ic v(hold_a)={held_level}

xdetector 0 det_en track_a track_b hold_a hold_b vdd 0 detector
xcomparator hold_b hold_a cmp_clk cmp_out vdd 0 strongarm
xlogic_in cmp_logic cmp_out vdd 0 sg13g2_buf_1

* control as the search logic drives it, through kit buffers with 100 ps edges
ven en_drive 0 {vdd}
vtrack_b track_b_drive 0 pulse(0 {vdd} 40n 0.1n 0.1n 160n 200n 7)
vclock clock_drive 0 pulse(0 {vdd} 20n 0.1n 0.1n 20n 200n 8)
xen det_en en_drive vdd 0 sg13g2_buf_1
xtrack_a track_a 0 vdd 0 sg13g2_buf_1
xtrack_b track_b track_b_drive vdd 0 sg13g2_buf_1
xclock cmp_clk clock_drive vdd 0 sg13g2_buf_4

.option klu
.control
set num_threads=1
save v(hold_a)
tran 100p 1440n 0 1n
meas tran held_first find v(hold_a) at=5n
meas tran held_last find v(hold_a) at=1418n
echo "held_first = $&held_first"
echo "held_last = $&held_last"
let hold_span = 1418e-9 - 5e-9
echo "hold_span = $&hold_span"
.endc
