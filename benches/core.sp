core bench: hr3 of the drawn core from the rf pad to the cascode output
* the code search reads the source frame at the follower output, hr3 the pad frame v(out)/v(rf_in)
.param band=1 code=4
.param f0={band==0 ? 1070e6 : band==1 ? 830e6 : band==2 ? 710e6 : 640e6}

vsupply vdd 0 {vdd}

iref vdd iref 100u
xbias iref 0 bias
xfollower out iref rf_out vdd 0 follower
cmixer rf_out 0 0.5p

vsource emf 0 dc 0 ac 1
rsource emf rf_in 50 temp=16.85
.include include/board_coil.sp

* pin drivers, which the code search alters
.param band_bit0={band-2*floor(band/2)} band_bit1={floor(band/2)}
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}
vband0 band0_drive 0 {band_bit0*vdd}
vband1 band1_drive 0 {band_bit1*vdd}
vcode0 code0_drive 0 {code_bit0*vdd}
vcode1 code1_drive 0 {code_bit1*vdd}
vcode2 code2_drive 0 {code_bit2*vdd}

* decoded line through 100 ohm, on from band_min and code_min up
.subckt control_line pin band0 band1 code0 code1 code2 vdd band_min=0 code_min=0
* a sum of comparisons can fall just short of a whole count, so it is compared half a count low
bline level 0 v=((v(band0) > v(vdd)/2) + 2*(v(band1) > v(vdd)/2) > band_min - 0.5)
+ * ((v(code0) > v(vdd)/2) + 2*(v(code1) > v(vdd)/2) + 4*(v(code2) > v(vdd)/2) > code_min - 0.5) * v(vdd)
rlevel level pin 100
.ends control_line

* thermometer codes, fine segments gated by band
xband1 band_line1 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1
xband2 band_line2 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2
xband3 band_line3 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3
xbase1 fine_base1 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=1
xbase2 fine_base2 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=2
xbase3 fine_base3 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=3
xbase4 fine_base4 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=4
xbase5 fine_base5 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=5
xbase6 fine_base6 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=6
xbase7 fine_base7 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line code_min=7
xband1_1 fine_band1_1 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=1
xband1_2 fine_band1_2 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=2
xband1_3 fine_band1_3 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=3
xband1_4 fine_band1_4 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=4
xband1_5 fine_band1_5 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=5
xband1_6 fine_band1_6 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=6
xband1_7 fine_band1_7 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=1 code_min=7
xband2_1 fine_band2_1 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=1
xband2_2 fine_band2_2 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=2
xband2_3 fine_band2_3 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=3
xband2_4 fine_band2_4 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=4
xband2_5 fine_band2_5 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=5
xband2_6 fine_band2_6 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=6
xband2_7 fine_band2_7 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=2 code_min=7
xband3_1 fine_band3_1 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=1
xband3_2 fine_band3_2 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=2
xband3_3 fine_band3_3 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=3
xband3_4 fine_band3_4 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=4
xband3_5 fine_band3_5 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=5
xband3_6 fine_band3_6 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=6
xband3_7 fine_band3_7 band0_drive band1_drive code0_drive code1_drive code2_drive vdd control_line band_min=3 code_min=7

xcore rf_in lg out iref band_line1 band_line2 band_line3
+ fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7
+ fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7
+ fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7
+ fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7
+ vdd 0 0 0 core

* corner readback for the code search
bcorner_temp corner_temp 0 v=temper
rcorner_temp corner_temp 0 1meg
vband_f0 band_f0 0 {f0}
rband_f0 band_f0 0 1meg

.include include/code_search.sp
.control
ac lin 1 $target_hz $target_hz
let core_gain_db = db(v(out)/v(rf_in))
set gain_f0 = "$&core_gain_db"
echo "core_gain_db = $&core_gain_db"

let third_hz = 3*$target_hz
ac lin 1 $&third_hz $&third_hz
let hr3_db = $gain_f0 - db(v(out)/v(rf_in))
echo "hr3_db = $&hr3_db"
.endc
.end
