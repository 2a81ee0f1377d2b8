* whole macro trims itself at 830 mhz and then amplifies, at 27 c and 1.2 v
* pad frame v(rf_out)/v(rf_in) for the receive gain after the code is stored
.include include/trim_tone.sp
.param f0=830e6 band=1
.param tone_amplitude={sqrt(0.4*pow(10, trim_tone_dbm/10))}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* tone through 50 ohm and the board coil
vsource emf 0 dc 0 sin(0 {tone_amplitude} {f0})
rsource emf rf_in 50
.include include/board_coil.sp
cmixer rf_out 0 0.5p

* 50 mhz clock and reset release through 50 ohm
vclock clock_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 40n 0 40.1n {vdd})
rreset reset_src rst_n 50

xmacro rf_in lg rf_out vdd 0 0 0 iref band0 band1 fine0 fine1 fine2
+ clk rst_n trim_start trim_code0 trim_code1 trim_code2 done phoqlna
xtester vdd 0 clk done trim_code0 trim_code1 trim_code2
+ band0 band1 trim_start fine0 fine1 fine2 stored trim_tester
