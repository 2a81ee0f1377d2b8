* receive chain on the board through the package, with rf ports and corner readback
.param code=4
.param f0={band == 0 ? 1070e6 : band == 1 ? 830e6 : band == 2 ? 710e6 : 640e6}
.param band_bit0={band - 2*floor(band/2)} band_bit1={floor(band/2)}
.param code_bit0={code - 2*floor(code/2)} code_bit1={floor(code/2) - 2*floor(code/4)} code_bit2={floor(code/4)}

xrx rf_in lg rf_out vdd vss vss_rf iref band0 band1 fine_code0 fine_code1 fine_code2 det_en track_a track_b cmp_clk cmp_out phoqlna_rx

* package
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd {lvdd}
lvss vss 0 {lvss}
lvss_rf vss_rf 0 {lvss_rf}
iref vdd_board iref 100u

* static logic pins through 100 ohm
vband0 band0_drive 0 {vdd*band_bit0}
rband0 band0_drive band0 100
vband1 band1_drive 0 {vdd*band_bit1}
rband1 band1_drive band1 100
vcode0 code0_drive 0 {vdd*code_bit0}
rcode0 code0_drive fine_code0 100
vcode1 code1_drive 0 {vdd*code_bit1}
rcode1 code1_drive fine_code1 100
vcode2 code2_drive 0 {vdd*code_bit2}
rcode2 code2_drive fine_code2 100
.include include/rx_idle.sp

.include include/board_coil.sp
cmixer rf_out vss 0.5p

* port 1 is the 50 ohm source with an emf of 1 in ac, and port 2 starts open for the code search
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 1e12
.csparam rbase=50

* corner readback for the code search
bcorner_temp corner_temp 0 v=temper
rcorner_temp corner_temp 0 1meg
vband_f0 band_f0 0 {f0}
rband_f0 band_f0 0 1meg
