* pad and source frames at the searched code, then the s-parameters of every fine code
.control
ac lin 1 $target_hz $target_hz
let gain_db = db(v(rf_out)/v(rf_in))
let source_db = db(2*v(rf_out))
let s11_db = db(2*v(rf_in) - 1)
set gain_f0 = "$&gain_db"
set source_f0 = "$&source_db"
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"

let third_hz = 3*$target_hz
ac lin 1 $&third_hz $&third_hz
let hr3_pad_db = $gain_f0 - db(v(rf_out)/v(rf_in))
let hr3_source_db = $source_f0 - db(2*v(rf_out))
echo "hr3_pad_db = $&hr3_pad_db"
echo "hr3_source_db = $&hr3_source_db"

* port 2 is held at the output's own level in the sweep, as a bias tee would, because
* its z0 would otherwise load the follower at dc
let supply = @vsupply[dc]
set supply = "$&supply"
foreach code 0 1 2 3 4 5 6 7
  let bit = $code % 2
  alter vcode0 dc = $&bit*$supply
  let bit = floor($code/2) % 2
  alter vcode1 dc = $&bit*$supply
  let bit = floor($code/4)
  alter vcode2 dc = $&bit*$supply
  alter vport2 z0 = 1e12
  op
  let hold = v(rf_out)
  alter vport2 dc = hold
  alter vport2 z0 = 50
  sp dec 100 10e6 10e9
  wrs2p fine{$code}.s2p
end
.endc
