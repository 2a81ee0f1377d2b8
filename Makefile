export PDK := ihp-sg13g2
XSCHEM_CELLS := $(wildcard cells/*.sch cells/*.sym)
# the models configuration first, as the sign-off script gives it the cores first
MODELS_CONFIG := signoff/phoqlna.toml
CONFIGS := $(MODELS_CONFIG) $(filter-out $(MODELS_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all build netlist sim corners test unit signoff model flow plots

all: build

build: netlist logic layout

sim: build
	@echo "make sim: the trim bench at tt, with the core as extracted and the other cells from their schematics"
	@echo "make sim: a 2.25 us transient of the whole macro trimming itself at 830 MHz, then an .ac at the stored code"
	@echo "make sim: about 13 minutes on one core, silent until the figures below"
	signoff sim signoff/phoqlna.toml trim --corner tt --out build/sim

corners: build signoff

unit:
	python3 -m pytest -q tests

test: build unit rules signoff

signoff:
	bash scripts/signoff_all.sh $(JOBS) $(CONFIGS)

# datasheet plots from the last sign-off run, outside CI (matplotlib)
plots:
	python3 scripts/plots.py --run build/signoff/phoqlna --out doc/plots

# the trim logic through the kit's stock OpenROAD flow
flow:
	bash flow/run.sh build/flow

# the real-number model at tt, every band and supply
model: build
	signoff sim signoff/phoqlna.toml model --corner tt -j $(JOBS) --out build/model

# xschem exits 10 after a clean batch netlist, so the output is checked instead
netlist: build/xschem/library.spice cells/core.spice

cells/core.spice: cells/gen/core.py cells/gen/core_table.py
	cd cells/gen && python3 core.py

build/xschem/library.spice: $(XSCHEM_CELLS) cells/xschemrc
	mkdir -p build/xschem $(HOME)/.xschem
	-xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem cells/library.sch
	! grep -q 'IS MISSING' $@
	grep -q '^\.subckt follower ' $@
	grep -q '^\.subckt bias ' $@
	grep -q '^\.subckt decap ' $@
	grep -q '^\.subckt rf_pad ' $@
	grep -q '^\.subckt detector ' $@
	grep -q '^\.subckt strongarm ' $@
	grep -q '^\.subckt mixer ' $@

include layout/layout.mk
include benches/sweeps.mk

# logic
TESTER_INPUTS := VL_DATA(8,clk,0,0) VL_DATA(8,done,0,0) VL_DATA(8,trim_code,2,0)
TESTER_OUTPUTS := VL_DATA(8,band,1,0) VL_DATA(8,trim_start,0,0) VL_DATA(8,fine,2,0) VL_DATA(8,stored,0,0)

.PHONY: logic

logic: build/logic/trim_search.vvp build/logic/trim_tester.so build/logic/trim_tester_bands.so \
	build/decode/bank_decode.spice
	tests/logic/run.sh

build/logic/trim_search.vvp: rtl/trim_search.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# Icarus serves one d_cosim instance a run, so the tester goes through Verilator, whose
# generator names the library after a .v file and may reorder ports, hence the checks
build/logic/trim_tester.so build/logic/trim_tester_bands.so: build/logic/%.so: benches/trim_tester.sv
	rm -rf build/logic/$*
	mkdir -p build/logic/$*
	ln -s ../../../benches/trim_tester.sv build/logic/$*/trim_tester.v
	cd build/logic/$* && ngspice vlnggen -- -sv $(if $(findstring bands,$*),-GBAND=0 -GRUNS=4) \
		trim_tester.v > vlnggen.log 2>&1
	test "$$(grep VL_DATA build/logic/$*/trim_tester_obj_dir/inputs.h | tr '\n' ' ')" = "$(TESTER_INPUTS) "
	test "$$(grep VL_DATA build/logic/$*/trim_tester_obj_dir/outputs.h | tr '\n' ' ')" = "$(TESTER_OUTPUTS) "
	cp build/logic/$*/trim_tester.so $@

build/decode/bank_decode.spice: rtl/bank_decode.sv scripts/synth_decode.tcl
	mkdir -p build/decode
	yosys -q -l build/decode/synth.log -c scripts/synth_decode.tcl
	grep -q '^\.subckt bank_decode .* vdd vss$$' $@
	! grep -qi '^\.subckt sg13g2_' $@
