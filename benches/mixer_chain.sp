* the whole receive chain with the mixer at rf_out, trim circuits idle, the code searched with the
* lo stopped (every phase low at the operating point), then one tone from the 50 ohm source and
* the fourier tables over the last 200 ns, after 50 ns of settling
.include ../spice/rx.sp
.include include/board.sp
.include include/board_coil.sp
xrx rf_in lg rf_out vdd 0 0 0 iref band0 band1 fine_code0 fine_code1 fine_code2
+ det_en track_a track_b cmp_clk cmp_out phoqlna_rx
xmixer rf_out lo0 lo1 lo2 lo3 bb_ip bb_qp bb_in bb_qn vdd 0 mixer
.include include/rx_idle.sp

.param f_lo={f0}
.include include/mixer_lo.sp
btone tone 0 v={sqrt(0.4*pow(10, tone_dbm/10))}*sin(2*3.14159265*(f_lo+5e6)*time)

* the composed bench's tolerances, so that both read the same numerics
.option reltol=1e-3 klu chgtol=1e-13
.include include/code_search.sp

.control
save v(rf_in) v(rf_out) v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
tran 25p 250n 0 25p
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
set fourgridsize=16384
set nfreqs=2
fourier 5e6 i_out q_out
set nfreqs=$rf_harmonics
fourier 5e6 v(rf_in) v(rf_out)
.endc
