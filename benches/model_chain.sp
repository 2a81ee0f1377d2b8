* whole chain at one code with the trim circuits idle, pad frame v(rf_out)/v(rf_in)
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0

.option klu
.control
set num_threads=1
save v(rf_out) v(rf_in)
let fixture_hz = @vband_f0[dc]
let supply = @vsupply[dc]
let chain_code = (@vcode0[dc] + 2*@vcode1[dc] + 4*@vcode2[dc])/supply
echo "fixture_hz = $&fixture_hz"
echo "chain_code = $&chain_code"
ac lin 1 $&fixture_hz $&fixture_hz
let chain_gain_db = db(v(rf_out)/v(rf_in))
echo "chain_gain_db = $&chain_gain_db"
.endc
