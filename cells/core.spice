* drawn core: cascode stage, both banks and their switches
* typed out by cells/gen/core.py from cells/gen/core_table.py

.subckt core rf_in lg out bias band_line1 band_line2 band_line3 fine_base1 fine_base2 fine_base3 fine_base4 fine_base5 fine_base6 fine_base7 fine_band1_1 fine_band1_2 fine_band1_3 fine_band1_4 fine_band1_5 fine_band1_6 fine_band1_7 fine_band2_1 fine_band2_2 fine_band2_3 fine_band2_4 fine_band2_5 fine_band2_6 fine_band2_7 fine_band3_1 fine_band3_2 fine_band3_3 fine_band3_4 fine_band3_5 fine_band3_6 fine_band3_7 vdd vss vss_rf vss_in
* cp bank
XCcp_fixed0 rf_in vss_in cap_cmim w=63.3u l=63.3u m=1
XCcp_line1 rf_in cp_d1 cap_cmim w=39.7u l=39.7u m=1
XMcp_line1 cp_d1 band_line1 vss_in vss_rf sg13_lv_nmos w=257u l=0.13u ng=51 m=1
XCcp_line2 rf_in cp_d2 cap_cmim w=38.4u l=38.4u m=1
XMcp_line2 cp_d2 band_line2 vss_in vss_rf sg13_lv_nmos w=240u l=0.13u ng=48 m=1
XCcp_line3 rf_in cp_d3 cap_cmim w=34.7u l=34.7u m=1
XMcp_line3 cp_d3 band_line3 vss_in vss_rf sg13_lv_nmos w=196u l=0.13u ng=39 m=1
* gate bank, band lines
XCgate_fixed0 lg vss_rf cap_cmim w=4.2u l=4.2u m=1
XCgate_line1 lg gate_d1 cap_cmim w=22.9u l=22.9u m=1
XMgate_line1 gate_d1 band_line1 vss_rf vss_rf sg13_lv_nmos w=95u l=0.13u ng=24 m=1
XCgate_line2 lg gate_d2 cap_cmim w=22.3u l=22.3u m=1
XMgate_line2 gate_d2 band_line2 vss_rf vss_rf sg13_lv_nmos w=90u l=0.13u ng=22 m=1
XCgate_line3 lg gate_d3 cap_cmim w=20.9u l=20.9u m=1
XMgate_line3 gate_d3 band_line3 vss_rf vss_rf sg13_lv_nmos w=79u l=0.13u ng=20 m=1
* gate bank, fine elements of unit arrays, a half unit is two units in series
XCf_base_1 lg fd_base_1 cap_cmim w=2.3u l=2.3u m=4
XCfh_base_1a lg fm_base_1 cap_cmim w=2.3u l=2.3u m=1
XCfh_base_1b fm_base_1 fd_base_1 cap_cmim w=2.3u l=2.3u m=1
XMf_base_1 fd_base_1 fine_base1 vss_rf vss_rf sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XCf_band1_1 lg fd_band1_1 cap_cmim w=2.3u l=2.3u m=4
XMf_band1_1 fd_band1_1 fine_band1_1 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band2_1 lg fd_band2_1 cap_cmim w=2.3u l=2.3u m=4
XMf_band2_1 fd_band2_1 fine_band2_1 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band3_1 lg fd_band3_1 cap_cmim w=2.3u l=2.3u m=5
XMf_band3_1 fd_band3_1 fine_band3_1 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_base_2 lg fd_base_2 cap_cmim w=2.3u l=2.3u m=4
XMf_base_2 fd_base_2 fine_base2 vss_rf vss_rf sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XCf_band1_2 lg fd_band1_2 cap_cmim w=2.3u l=2.3u m=4
XMf_band1_2 fd_band1_2 fine_band1_2 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band2_2 lg fd_band2_2 cap_cmim w=2.3u l=2.3u m=5
XMf_band2_2 fd_band2_2 fine_band2_2 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_2 lg fd_band3_2 cap_cmim w=2.3u l=2.3u m=4
XCfh_band3_2a lg fm_band3_2 cap_cmim w=2.3u l=2.3u m=1
XCfh_band3_2b fm_band3_2 fd_band3_2 cap_cmim w=2.3u l=2.3u m=1
XMf_band3_2 fd_band3_2 fine_band3_2 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_base_3 lg fd_base_3 cap_cmim w=2.3u l=2.3u m=4
XCfh_base_3a lg fm_base_3 cap_cmim w=2.3u l=2.3u m=1
XCfh_base_3b fm_base_3 fd_base_3 cap_cmim w=2.3u l=2.3u m=1
XMf_base_3 fd_base_3 fine_base3 vss_rf vss_rf sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XCf_band1_3 lg fd_band1_3 cap_cmim w=2.3u l=2.3u m=4
XMf_band1_3 fd_band1_3 fine_band1_3 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band2_3 lg fd_band2_3 cap_cmim w=2.3u l=2.3u m=5
XMf_band2_3 fd_band2_3 fine_band2_3 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_3 lg fd_band3_3 cap_cmim w=2.3u l=2.3u m=5
XCfh_band3_3a lg fm_band3_3 cap_cmim w=2.3u l=2.3u m=1
XCfh_band3_3b fm_band3_3 fd_band3_3 cap_cmim w=2.3u l=2.3u m=1
XMf_band3_3 fd_band3_3 fine_band3_3 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_base_4 lg fd_base_4 cap_cmim w=2.3u l=2.3u m=5
XMf_base_4 fd_base_4 fine_base4 vss_rf vss_rf sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XCf_band1_4 lg fd_band1_4 cap_cmim w=2.3u l=2.3u m=4
XCfh_band1_4a lg fm_band1_4 cap_cmim w=2.3u l=2.3u m=1
XCfh_band1_4b fm_band1_4 fd_band1_4 cap_cmim w=2.3u l=2.3u m=1
XMf_band1_4 fd_band1_4 fine_band1_4 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band2_4 lg fd_band2_4 cap_cmim w=2.3u l=2.3u m=5
XMf_band2_4 fd_band2_4 fine_band2_4 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_4 lg fd_band3_4 cap_cmim w=2.3u l=2.3u m=6
XMf_band3_4 fd_band3_4 fine_band3_4 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_base_5 lg fd_base_5 cap_cmim w=2.3u l=2.3u m=5
XMf_base_5 fd_base_5 fine_base5 vss_rf vss_rf sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XCf_band1_5 lg fd_band1_5 cap_cmim w=2.3u l=2.3u m=4
XCfh_band1_5a lg fm_band1_5 cap_cmim w=2.3u l=2.3u m=1
XCfh_band1_5b fm_band1_5 fd_band1_5 cap_cmim w=2.3u l=2.3u m=1
XMf_band1_5 fd_band1_5 fine_band1_5 vss_rf vss_rf sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCf_band2_5 lg fd_band2_5 cap_cmim w=2.3u l=2.3u m=6
XMf_band2_5 fd_band2_5 fine_band2_5 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_5 lg fd_band3_5 cap_cmim w=2.3u l=2.3u m=6
XMf_band3_5 fd_band3_5 fine_band3_5 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_base_6 lg fd_base_6 cap_cmim w=2.3u l=2.3u m=5
XCfh_base_6a lg fm_base_6 cap_cmim w=2.3u l=2.3u m=1
XCfh_base_6b fm_base_6 fd_base_6 cap_cmim w=2.3u l=2.3u m=1
XMf_base_6 fd_base_6 fine_base6 vss_rf vss_rf sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XCf_band1_6 lg fd_band1_6 cap_cmim w=2.3u l=2.3u m=5
XMf_band1_6 fd_band1_6 fine_band1_6 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band2_6 lg fd_band2_6 cap_cmim w=2.3u l=2.3u m=6
XMf_band2_6 fd_band2_6 fine_band2_6 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_6 lg fd_band3_6 cap_cmim w=2.3u l=2.3u m=7
XMf_band3_6 fd_band3_6 fine_band3_6 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_base_7 lg fd_base_7 cap_cmim w=2.3u l=2.3u m=6
XMf_base_7 fd_base_7 fine_base7 vss_rf vss_rf sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XCf_band1_7 lg fd_band1_7 cap_cmim w=2.3u l=2.3u m=5
XCfh_band1_7a lg fm_band1_7 cap_cmim w=2.3u l=2.3u m=1
XCfh_band1_7b fm_band1_7 fd_band1_7 cap_cmim w=2.3u l=2.3u m=1
XMf_band1_7 fd_band1_7 fine_band1_7 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band2_7 lg fd_band2_7 cap_cmim w=2.3u l=2.3u m=7
XMf_band2_7 fd_band2_7 fine_band2_7 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCf_band3_7 lg fd_band3_7 cap_cmim w=2.3u l=2.3u m=7
XMf_band3_7 fd_band3_7 fine_band3_7 vss_rf vss_rf sg13_lv_nmos w=4u l=0.13u ng=1 m=1
* cascode stage
XCdc lg gate cap_cmim w=36.5u l=36.5u m=1
XRfeed bias gate vss_rf rppd w=0.5u l=115u m=1 b=0
XMstage casc gate vss vss_rf sg13_lv_nmos w=152u l=0.13u ng=38 m=1
XMcascode out vdd casc vss_rf sg13_lv_nmos w=200u l=0.13u ng=50 m=1
XRload vdd out vss_rf rppd w=10u l=1.7u m=1 b=0
.ends core
