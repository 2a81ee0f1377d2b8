phoqlna stability
.include $ROOT/spice/rx.sp

.param band=1 code=0
.param pi=3.14159265
.param f0={band == 0 ? 1070e6 : band == 1 ? 830e6 : band == 2 ? 710e6 : 640e6}
.param band_bit0={band - 2*floor(band/2)} band_bit1={floor(band/2)}
.param code_bit0={code - 2*floor(code/2)} code_bit1={floor(code/2) - 2*floor(code/4)} code_bit2={floor(code/4)}

xrx rf_in lg rf_out vdd vss vss_rf iref band0 band1 fine_code0 fine_code1 fine_code2 det_en track_a track_b cmp_clk cmp_out phoqlna_rx

* package: bond wires of 0.5 nh on vdd and vss, and the vss_rf return of at most 0.05 nh
* that the datasheet requires for pad hr3
.param lbond=0.5n lbond_rf=0.05n
vsupply vdd_board 0 {vdd}
lvdd vdd_board vdd {lbond}
lvss vss 0 {lbond}
lvss_rf vss_rf 0 {lbond_rf}
iref vdd_board iref 100u

* static logic inputs through 100 ohm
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
rdet_en det_en 0 100
rtrack_a track_a 0 100
rtrack_b track_b 0 100
rcmp_clk cmp_clk 0 100

.include $ROOT/benches/include/board_coil.sp

* mixer input
cmixer rf_out vss 0.5p

* ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* wrs2p takes its reference from this vector
.csparam rbase=50

* klu solver, a sixth faster on the whole chain
.option klu

.control
set num_threads=1

* codes by their pin drivers, as a reset reads the whole chain again
let supply = @vsupply[dc]
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let bit = $code % 2
  alter vcode0 dc = $&bit*$supply
  let bit = floor($code/2) % 2
  alter vcode1 dc = $&bit*$supply
  let bit = floor($code/4)
  alter vcode2 dc = $&bit*$supply

  * a port loads its node through z0 at dc as well, so port 2 is opened for the
  * operating point and then held at the output's own level, as a bias tee would
  alter vport2 z0 = 1e12
  op
  let hold = v(rf_out)
  alter vport2 dc = hold
  alter vport2 z0 = 50

  sp dec 100 10e6 10e9
  wrs2p fine{$code}.s2p
end
.endc
.end
