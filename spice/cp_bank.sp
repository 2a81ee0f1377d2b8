* source-side tap of the input loop
.subckt cp_bank rf_in band_line1 band_line2 band_line3 vss
* fixed part, 4.8 pF with the pad and off lines
xfixed rf_in vss cap_cmim w=2.3e-6 l=2.3e-6 m=580

* band lines, switch q about 30 at each band
xline1 rf_in band_line1 vss segment units=240 wsw=200u ng=40
xline2 rf_in band_line2 vss segment units=220 wsw=160u ng=32
xline3 rf_in band_line3 vss segment units=200 wsw=130u ng=26

xwire rf_in vss cparasitic c=40f
.ends cp_bank
