pad bench: capacitance of the rf pad at 830 MHz
* the pad sits at 0 V dc in the chain (rf_in through the source, lg through the coil), vss is vss_rf
vsupply vdd 0 {vdd}
vpad pad 0 dc 0 ac 1
xpad pad vdd 0 rf_pad

.control
set num_threads=1
ac lin 1 830e6 830e6
let pad_cap_ff = 1e15*imag(-i(vpad))/(2*pi*frequency)
echo "pad_cap_ff = $&pad_cap_ff"
.endc
.end
