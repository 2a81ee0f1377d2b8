package rf bench: gain and hr3 in the pin frame and s11 at the pin, in the reference package
* rf_in is the board side of the rf_in bond; the code search reads the source frame
.include ../spice/rx.sp
.include include/board.sp
.include include/package.sp
.include include/rx_idle.sp
vtone tone 0 0
* cp_path_end of -1 or 1 puts the rf_in and vss_in bonds, both in series with cp, at the low or the high end
* of their ranges together
.param cp_path_end=0
.param bond_rf_in={0.5 + 0.1*cp_path_end} bond_vss_in={cp_path_end > 0 ? 0.25 : bond_return}

* klu solver, a sixth faster on the whole chain
.option klu
.include include/code_search.sp
.include include/pad_figures.sp
.end
