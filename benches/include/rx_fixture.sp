* receive chain at bare pads on the board: grounds ideal, pins are the pads
.include board.sp
.include board_coil.sp

* passive mixer input
cmixer rf_out 0 0.5p

xrx rf_in lg rf_out vdd 0 0 0 iref band0 band1 fine_code0 fine_code1 fine_code2
+ det_en track_a track_b cmp_clk cmp_out phoqlna_rx
