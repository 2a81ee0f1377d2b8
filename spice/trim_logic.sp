* trim logic and trim tester through d_cosim

.subckt trim_logic vdd vss clk rst_n trim_start fine0 fine1 fine2 cmp_out
+ fine_code0 fine_code1 fine_code2 det_en track_a track_b cmp_clk
+ trim_code0 trim_code1 trim_code2 done

* input buffers
xin_clk clk_in clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_in rst_n vdd vss sg13g2_buf_1
xin_trim_start trim_start_in trim_start vdd vss sg13g2_buf_1
xin_fine2 fine2_in fine2 vdd vss sg13g2_buf_1
xin_fine1 fine1_in fine1 vdd vss sg13g2_buf_1
xin_fine0 fine0_in fine0 vdd vss sg13g2_buf_1
xin_cmp_out cmp_out_in cmp_out vdd vss sg13g2_buf_1

* search, vectors in port order with the msb first
ain [clk_in rst_n_in trim_start_in fine2_in fine1_in fine0_in cmp_out_in]
+ [clk_d rst_n_d trim_start_d fine2_d fine1_d fine0_d cmp_out_d] trim_logic_in
asearch [clk_d rst_n_d trim_start_d fine2_d fine1_d fine0_d cmp_out_d]
+ [fine_code2_d fine_code1_d fine_code0_d det_en_d track_a_d track_b_d cmp_clk_d
+ trim_code2_d trim_code1_d trim_code0_d done_d] trim_search_model
aout [fine_code2_d fine_code1_d fine_code0_d det_en_d track_a_d track_b_d cmp_clk_d
+ trim_code2_d trim_code1_d trim_code0_d done_d]
+ [fine_code2_out fine_code1_out fine_code0_out det_en_out track_a_out track_b_out cmp_clk_out
+ trim_code2_out trim_code1_out trim_code0_out done_out] trim_logic_out

* output buffers
xout_fine_code2 fine_code2 fine_code2_out vdd vss sg13g2_buf_4
xout_fine_code1 fine_code1 fine_code1_out vdd vss sg13g2_buf_4
xout_fine_code0 fine_code0 fine_code0_out vdd vss sg13g2_buf_4
xout_det_en det_en det_en_out vdd vss sg13g2_buf_4
xout_track_a track_a track_a_out vdd vss sg13g2_buf_4
xout_track_b track_b track_b_out vdd vss sg13g2_buf_4
xout_cmp_clk cmp_clk cmp_clk_out vdd vss sg13g2_buf_4
xout_trim_code2 trim_code2 trim_code2_out vdd vss sg13g2_buf_4
xout_trim_code1 trim_code1 trim_code1_out vdd vss sg13g2_buf_4
xout_trim_code0 trim_code0 trim_code0_out vdd vss sg13g2_buf_4
xout_done done done_out vdd vss sg13g2_buf_4

* the bridges only hand levels over, the kit buffers set the delays and edges
.model trim_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=50p t_fall=50p
.model trim_search_model d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/trim_search.vvp"]
.ends trim_logic

* production tester, whose model is set by the bench: trim_tester_model is a d_cosim of
* build/logic/trim_tester.so (band 1) or trim_tester_bands.so (bands 0 to 3), with
* irreversible=2 because a second d_cosim sharing the value 1 crashes ngspice 45
.subckt trim_tester vdd vss clk done trim_code0 trim_code1 trim_code2
+ band0 band1 trim_start fine0 fine1 fine2 stored
.param tester_r=50

ain [clk done trim_code2 trim_code1 trim_code0]
+ [clk_d done_d trim_code2_d trim_code1_d trim_code0_d] trim_tester_in
atester [clk_d done_d trim_code2_d trim_code1_d trim_code0_d]
+ [band1_d band0_d trim_start_d fine2_d fine1_d fine0_d stored_d] trim_tester_model
aout [band1_d band0_d trim_start_d fine2_d fine1_d fine0_d stored_d]
+ [band1_src band0_src trim_start_src fine2_src fine1_src fine0_src stored_src] trim_tester_out

* source resistance of the tester channels
rband1 band1_src band1 {tester_r}
rband0 band0_src band0 {tester_r}
rtrim_start trim_start_src trim_start {tester_r}
rfine2 fine2_src fine2 {tester_r}
rfine1 fine1_src fine1 {tester_r}
rfine0 fine0_src fine0 {tester_r}
rstored stored_src stored {tester_r}

.model trim_tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_tester_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=500p t_fall=500p
.ends trim_tester
