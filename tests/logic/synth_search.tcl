set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_slang rtl/trim_search.sv
yosys hierarchy -check -top trim_search
yosys synth -flatten -top trim_search

# latches, generic or mapped, fail the run
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_*

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_dl*
yosys select -assert-min 1 t:sg13g2_dfrbp*
yosys check -assert
yosys tee -o $out/trim_search_stat.txt stat -liberty $liberty
yosys write_verilog -noattr $out/trim_search_gates.v
