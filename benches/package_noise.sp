package noise bench: noise figure at the pin in the reference package, at the searched code
.include ../spice/rx.sp
.include include/board.sp
.include include/package.sp
.include include/rx_idle.sp
vtone tone 0 0
.include include/code_search.sp
.include include/nf_figure.sp
.end
