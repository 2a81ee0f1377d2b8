trim logic smoke test with the bank decoder

.include $ROOT/spice/trim_logic.sp
.include $ROOT/build/decode/bank_decode.spice

vsupply vdd 0 {vdd}

* clock and controls through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
rclk clk_src clk 50
vrst rst_n_src 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_n_src rst_n 50
vstart trim_start_src 0 pwl(0 0 101n 0 101.2n {vdd} 400n {vdd} 400.2n 0)
rstart trim_start_src trim_start 50

* band 1 after 60 ns, fine pins at code 4
vband0 band0_src 0 pwl(0 0 60n 0 60.2n {vdd})
rband0 band0_src band0 50
vband1 band1_src 0 0
rband1 band1_src band1 50
vfine2 fine2_src 0 {vdd}
rfine2 fine2_src fine2 50
vfine1 fine1_src 0 0
rfine1 fine1_src fine1 50
vfine0 fine0_src 0 0
rfine0 fine0_src fine0 50

* comparator stand-in: code 5 is the highest level, so a search ends at 5
vcmp cmp_src 0 pwl(0 0
+ 650n 0 650.2n {vdd} 850n {vdd} 850.2n 0 1050n 0 1050.2n {vdd}
+ 1250n {vdd} 1250.2n 0 1450n 0 1450.2n {vdd})
rcmp cmp_src cmp_out 50

xlogic vdd 0 clk rst_n trim_start fine0 fine1 fine2 cmp_out
+ fine_code0 fine_code1 fine_code2 det_en track_a track_b cmp_clk
+ trim_code0 trim_code1 trim_code2 done trim_logic

xdecode band0 band1 fine_code0 fine_code1 fine_code2 band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7
+ vdd 0 bank_decode

* largest switch gates on one band line and one fine line
xswitch_band band_drain band_line1 0 0 sg13_lv_nmos w=300u l=0.13u ng=30
xswitch_fine fine_drain fine_band1_5 0 0 sg13_lv_nmos w=300u l=0.13u ng=30
rband_drain band_drain 0 1k
rfine_drain fine_drain 0 1k

.control
set num_threads=1
* ngspice drops trtol to 1 when XSPICE devices are present, which triples the time
* points here, and the bridges and d_cosim need no truncation error control
set xtrtol=7
save clk trim_start det_en done cmp_clk track_a track_b trim_code0 trim_code1 trim_code2
+ band_line1 fine_band1_5 fine_base5 fine_code0 fine_code2 vdd
* a 1 ns step limit keeps ngspice from rejecting a step that the cosimulation has already
* passed, which voided the run at ff, 105 c and 1.08 v
tran 5n 2.4u 0 1n

meas tran supply find v(vdd) at=2.3u
let half = supply / 2
meas tran code0 find v(trim_code0) at=2.3u
meas tran code1 find v(trim_code1) at=2.3u
meas tran code2 find v(trim_code2) at=2.3u
meas tran start_time when v(trim_start)=half rise=1
meas tran enable_time when v(det_en)=half rise=1
meas tran disable_time when v(det_en)=half fall=1
meas tran done_time when v(done)=half rise=1
meas tran strobe_rise when v(cmp_clk)=half rise=1
meas tran strobe_fall when v(cmp_clk)=half fall=1
meas tran band_line_rise trig v(band_line1) val=0.1*supply rise=1 targ v(band_line1) val=0.9*supply rise=1
meas tran fine_line_rise trig v(fine_band1_5) val=0.1*supply rise=1 targ v(fine_band1_5) val=0.9*supply rise=1
meas tran fine_line_fall trig v(fine_band1_5) val=0.9*supply fall=1 targ v(fine_band1_5) val=0.1*supply fall=1
meas tran fine_base_after find v(fine_base5) at=2.3u

let trim_code = (code0 gt half) + 2 * (code1 gt half) + 4 * (code2 gt half)
let enable_delay_ns = (enable_time - start_time) * 1e9
let done_delay_ns = (done_time - start_time) * 1e9
let search_ns = (disable_time - enable_time) * 1e9
let strobe_ns = (strobe_fall - strobe_rise) * 1e9
let band_line_rise_ns = band_line_rise * 1e9
let fine_line_rise_ns = fine_line_rise * 1e9
let fine_line_fall_ns = fine_line_fall * 1e9
let fine_follows_pins = (fine_base_after lt half)
echo "trim_code = $&trim_code"
echo "enable_delay_ns = $&enable_delay_ns"
echo "done_delay_ns = $&done_delay_ns"
echo "search_ns = $&search_ns"
echo "strobe_ns = $&strobe_ns"
echo "band_line_rise_ns = $&band_line_rise_ns"
echo "fine_line_rise_ns = $&fine_line_rise_ns"
echo "fine_line_fall_ns = $&fine_line_fall_ns"
echo "fine_follows_pins = $&fine_follows_pins"
.endc
.end
