package rf bench: gain and hr3 in the pin frame and s11 at the pin, in the reference package
* rf_in is the board side of the rf_in bond; the code search reads the source frame
.include ../spice/rx.sp
.include include/board.sp
.include include/package.sp
.include include/rx_idle.sp
vtone tone 0 0

* klu solver, a sixth faster on the whole chain
.option klu
.include include/code_search.sp
.include include/pad_figures.sp
.end
