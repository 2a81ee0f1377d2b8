* tone off, lo running: the kick at rf_out over the last lo period, once the phases repeat
.include include/mixer_stage.sp
* the extracted mixer's small parasitics hold the step far under tmax at the default charge
* tolerance (1e-14); at 1e-13 the run is a third shorter and moves the gain by 0.01 dB
.option reltol=1e-3 klu chgtol=1e-13

.control
set num_threads=1
save v(rf_out)
tran 25p $kick_stop 0 25p
set fourgridsize=16384
set nfreqs=5
fourier $lo_hz v(rf_out)
.endc
