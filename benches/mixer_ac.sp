* the chain at the searched code into 0.5 pf: the stage's output and the pad gain at both tones,
* and the reverse transfer from rf_out to the pad with the source's emf at 0
.include ../spice/rx.sp
.include include/rx_fixture.sp
.include include/rx_idle.sp
vtone tone 0 0
iinject 0 rf_out dc 0 ac 0
.option klu
.include include/code_search.sp

* both points in one analysis, because each .ac solves the chain's operating point again; lin 2
* gives only its first point in ngspice 45, so lin 3 with the middle point unread
.control
let first_hz = $target_hz + 5e6
let third_hz = 3*$target_hz + 5e6
ac lin 3 $&first_hz $&third_hz
let ratio = v(xrx.stage_out)/v(rf_in)
let gain = mag(v(rf_out)/v(rf_in))
let part = real(ratio[0])
echo "chain_stage_re_1 = $&part"
let part = imag(ratio[0])
echo "chain_stage_im_1 = $&part"
let part = gain[0]
echo "chain_pad_gain_1 = $&part"
let part = real(ratio[2])
echo "chain_stage_re_3 = $&part"
let part = imag(ratio[2])
echo "chain_stage_im_3 = $&part"
let part = gain[2]
echo "chain_pad_gain_3 = $&part"

alter @vsource[acmag] = 0
alter @iinject[acmag] = 1
let fourth_hz = 4*$target_hz
ac lin 3 $target_hz $&fourth_hz
let reverse = mag(v(rf_in)/v(rf_out))
let part = reverse[0]
echo "chain_reverse_1 = $&part"
let part = reverse[2]
echo "chain_reverse_4 = $&part"
.endc
