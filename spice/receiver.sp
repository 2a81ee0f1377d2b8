* receiver: the macro and the passive mixer behind it, joined at rf_out
.include phoqlna.sp

* the mixer returns through vss, beside the stage and the follower
.subckt receiver rf_in lg rf_out vdd vss vss_rf vss_in iref band0 band1 fine0 fine1 fine2
+ clk rst_n trim_start trim_code0 trim_code1 trim_code2 done lo0 lo1 lo2 lo3 bb_ip bb_qp bb_in bb_qn
xmacro rf_in lg rf_out vdd vss vss_rf vss_in iref band0 band1 fine0 fine1 fine2
+ clk rst_n trim_start trim_code0 trim_code1 trim_code2 done phoqlna
xmixer rf_out lo0 lo1 lo2 lo3 bb_ip bb_qp bb_in bb_qn vdd vss mixer
.ends receiver
