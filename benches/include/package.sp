* reference package: a bond wire from each board pin to its pad (node_pad), in nanohenry
* rf_in and vss have two wires each, both returns are down-bonds to the exposed pad
.param bond_rf_in=0.5 bond_lg=1.0 bond_vdd=1.0 bond_vss=0.5 bond_return=0.2 bond_logic=1.0
.param bond_vss_rf={bond_return} bond_vss_in={bond_return}
lbond_rf_in rf_in rf_in_pad {bond_rf_in*1n}
lbond_lg lg lg_pad {bond_lg*1n}
lbond_vdd vdd vdd_pad {bond_vdd*1n}
lbond_vss vss_pad 0 {bond_vss*1n}
lbond_vss_rf vss_rf_pad 0 {bond_vss_rf*1n}
lbond_vss_in vss_in_pad 0 {bond_vss_in*1n}
lbond_iref iref iref_pad {bond_logic*1n}
lbond_band0 band0 band0_pad {bond_logic*1n}
lbond_band1 band1 band1_pad {bond_logic*1n}
lbond_code0 fine_code0 code0_pad {bond_logic*1n}
lbond_code1 fine_code1 code1_pad {bond_logic*1n}
lbond_code2 fine_code2 code2_pad {bond_logic*1n}

* board coil for the package, shorter than the bare-pad coil by the package's own pull
* coil_error moves it within its tolerance, q of 30 at the band centre
.param lcoil_package=20.6n coil_error=0
lcoil rf_in coil_mid {lcoil_package*(1 + coil_error)}
rcoil coil_mid lg {2*3.14159265*f0*lcoil_package/30}

* passive mixer input, on chip
cmixer rf_out vss_pad 0.5p

xrx rf_in_pad lg_pad rf_out vdd_pad vss_pad vss_rf_pad vss_in_pad iref_pad band0_pad band1_pad
+ code0_pad code1_pad code2_pad det_en track_a track_b cmp_clk cmp_out phoqlna_rx
