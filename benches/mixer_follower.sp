* follower alone from the stage's thevenin source into 0.5 pf, as the chain's .ac loads it
vsupply vdd 0 {vdd}
vsource emf 0 dc {vdd} ac 1
xload emf stage_out 0 rppd w=10u l=1.7u m=1 b=0
iref vdd iref 100u
xbias iref 0 bias
xfollower stage_out iref rf_out vdd 0 follower
cmixer rf_out 0 0.5p
iprobe 0 rf_out dc 0 ac 0

* one path of the mixer with lo0 held high, from a source of the follower's output resistance;
* bb_ip carries c_bb alone, without the next stage's 1 pf
vpath path_source 0 dc 0 ac 0
rpath path_source path_in 33
xpath path_in vdd 0 0 0 path_bb_ip path_bb_qp path_bb_in path_bb_qn vdd 0 mixer

.control
set num_threads=1

* stage output per volt of emf at both tones
foreach harmonic 1 3
  let hz = $harmonic*$lo_hz + 5e6
  ac lin 1 $&hz $&hz
  let ratio = v(stage_out)/v(emf)
  let part = real(ratio)
  echo "follower_stage_re_$harmonic = $&part"
  let part = imag(ratio)
  echo "follower_stage_im_$harmonic = $&part"
  let part = mag(v(rf_out)/v(emf))
  echo "follower_rf_out_$harmonic = $&part"
end

* output resistance at f_lo, the 0.5 pf taken off the impedance seen at rf_out
alter @vsource[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 $lo_hz $lo_hz
let admittance = 1/v(rf_out) - j(2*pi*$lo_hz*0.5e-12)
let rout = real(1/admittance)
echo "follower_rout_ohm = $&rout"

* path time constant from its -3 db frequency
alter @iprobe[acmag] = 0
alter @vpath[acmag] = 1
alter rpath = $&rout
ac dec 100 10e6 20e9
let response = mag(v(path_bb_ip))
let level = response[0]/sqrt(2)
meas ac corner_hz when response=$&level fall=1
let tau_ns = 1e9/(2*pi*corner_hz)
let flat = response[0]
echo "path_flat = $&flat"
echo "tau_ns = $&tau_ns"
.endc
