* noise figure at the searched code, the source resistor held at 290 k for the standard definition
.control
destroy all
noise v(rf_out) vsource lin 1 $target_hz $target_hz
setplot noise1
let nf_db = 20*log10(inoise_spectrum) - 10*log10(4*1.380649e-23*290*50)
echo "nf_db = $&nf_db"
.endc
