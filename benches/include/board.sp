* board: supply, reference, 50 ohm source and the static logic pins, on the board side of the pins
.param band=1 code=4
.param f0={band==0 ? 1070e6 : band==1 ? 830e6 : band==2 ? 710e6 : 640e6}
.param band_bit0={band-2*floor(band/2)} band_bit1={floor(band/2)}
.param code_bit0={code-2*floor(code/2)} code_bit1={floor(code/2)-2*floor(code/4)} code_bit2={floor(code/4)}

vsupply vdd 0 {vdd}
iref vdd iref 100u

* 50 ohm source, emf of 1 in ac in series with the bench's own tone at node tone
vsource emf tone dc 0 ac 1
rsource emf rf_in 50 temp=16.85

* static logic pins through 100 ohm
vband0 band0_drive 0 {band_bit0*vdd}
rband0 band0_drive band0 100
vband1 band1_drive 0 {band_bit1*vdd}
rband1 band1_drive band1 100
vcode0 code0_drive 0 {code_bit0*vdd}
rcode0 code0_drive fine_code0 100
vcode1 code1_drive 0 {code_bit1*vdd}
rcode1 code1_drive fine_code1 100
vcode2 code2_drive 0 {code_bit2*vdd}
rcode2 code2_drive fine_code2 100

* corner readback for the code search
bcorner_temp corner_temp 0 v=temper
rcorner_temp corner_temp 0 1meg
vband_f0 band_f0 0 {f0}
rband_f0 band_f0 0 1meg

* newton from zero gives nan on the psp devices of the whole chain, so gmin stepping at once
.option noopiter
