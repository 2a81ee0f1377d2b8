* the macro: receive chain and trim logic
.include rx.sp
.include trim_logic.sp

.subckt phoqlna rf_in lg rf_out vdd vss vss_rf vss_in iref band0 band1 fine0 fine1 fine2
+ clk rst_n trim_start trim_code0 trim_code1 trim_code2 done
xrx rf_in lg rf_out vdd vss vss_rf vss_in iref band0 band1 fine_code0 fine_code1 fine_code2
+ det_en track_a track_b cmp_clk cmp_out phoqlna_rx
xlogic vdd vss clk rst_n trim_start fine0 fine1 fine2 cmp_out
+ fine_code0 fine_code1 fine_code2 det_en track_a track_b cmp_clk
+ trim_code0 trim_code1 trim_code2 done trim_logic
.ends phoqlna
