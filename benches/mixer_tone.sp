* one tone at tone_hz, 5 mhz from a harmonic of f_lo: 50 ns of settling, then ngspice's fourier
* tables over the last 200 ns, one period of the baseband and a whole number of lo periods
.include include/mixer_stage.sp

* the extracted mixer's small parasitics hold the step far under tmax at the default charge
* tolerance (1e-14); at 1e-13 the run is a third shorter and moves the gain by 0.01 dB
.option reltol=1e-3 klu chgtol=1e-13

.control
set num_threads=1
save v(rf_out) v(bb_ip) v(bb_qp) v(bb_in) v(bb_qn)
tran 25p 250n 0 25p
let i_out = v(bb_ip) - v(bb_in)
let q_out = v(bb_qp) - v(bb_qn)
set fourgridsize=16384
set nfreqs=2
fourier 5e6 i_out q_out
set nfreqs=$rf_harmonics
fourier 5e6 v(rf_out)
.endc
