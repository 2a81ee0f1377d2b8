export PDK := ihp-sg13g2
XSCHEM_CELLS := $(wildcard cells/*.sch cells/*.sym)

.PHONY: all netlist

all: netlist

# xschem exits 10 after a clean batch netlist, so the output is checked instead
netlist: build/xschem/library.spice

build/xschem/library.spice: $(XSCHEM_CELLS) cells/xschemrc
	mkdir -p build/xschem $(HOME)/.xschem
	-xschem -n -s -q -x --rcfile cells/xschemrc -o build/xschem cells/library.sch
	! grep -q 'IS MISSING' $@
	grep -q '^\.subckt segment ' $@
	grep -q '^\.subckt cs_stage ' $@
	grep -q '^\.subckt follower ' $@
	grep -q '^\.subckt bias ' $@
	grep -q '^\.subckt rf_pad ' $@
	grep -q '^\.subckt segment_half ' $@
