resistor noise check: rppd and the ideal coil resistor against 4kTR
* each resistor alone into 1 pf, read at 10 khz where the capacitor is open
vss vss 0 0
vstim stim 0 dc 0 ac 1
xfeed stim feed vss rppd w=0.5e-6 l=115e-6 b=0
cfeed feed 0 1p
vprobe probe 0 0.1
xprobe probe vss vss rppd w=0.5e-6 l=115e-6 b=0
vstim_coil stim_coil 0 dc 0 ac 1
rcoil stim_coil coil 5.2
ccoil coil 0 1p
.control
set num_threads=1
op
let feed_ohm = 0.1/abs(i(vprobe))
set feed_ohm = "$&feed_ohm"
echo "feed_ohm = $feed_ohm"
destroy all
noise v(feed) vstim lin 1 10e3 10e3
setplot noise1
let feed_noise_ratio = onoise_spectrum^2/(4*boltz*(273.15+27)*$feed_ohm)
echo "feed_noise_ratio = $&feed_noise_ratio"
destroy all
noise v(coil) vstim_coil lin 1 10e3 10e3
setplot noise1
let coil_noise_ratio = onoise_spectrum^2/(4*boltz*(273.15+27)*5.2)
echo "coil_noise_ratio = $&coil_noise_ratio"
.endc
.end
