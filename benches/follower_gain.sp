follower bench: gain from the stage's output source into the mixer input at one band centre
.param band=1
.param f0={band==0 ? 1070e6 : band==1 ? 830e6 : band==2 ? 710e6 : 640e6}

vsupply vdd 0 {vdd}

* tail gate from a kit diode fed 100 uA, as the bias leaf sets it in the chain
iref vdd bias 100u
xdiode bias bias 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* the cascode output seen as its rppd load, which sets the source resistance
vsource emf 0 dc {vdd} ac 1
xsource emf in 0 rppd w=10e-6 l=1.7e-6 m=1 b=0

xdut in bias out vdd 0 follower
cmixer out 0 0.5p

* band centre as a node, for the control block
vband_f0 band_f0 0 {f0}
rband_f0 band_f0 0 1meg

.control
set num_threads=1
op
let out_dc_v = v(out)
let centre_hz = v(band_f0)
echo "follower_out_dc_v = $&out_dc_v"
ac lin 1 $&centre_hz $&centre_hz
let gain_db = db(v(out)/v(emf))
echo "follower_gain_db = $&gain_db"
.endc
.end
