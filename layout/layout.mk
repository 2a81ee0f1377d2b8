# layouts, match and extraction
CORE_CONFIG := signoff/phoqlna_core.toml
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := core follower bias decap rf_pad detector strongarm mixer
GDS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout lvs pex picture

layout: $(GDS)

build/layout/core.gds: cells/gen/core_table.py

# klayout exits 0 when a script stops through SystemExit, so the file itself is checked. The kit's
# pcell library writes fixed file names in the temporary folder, so each run gets a folder of its own.
build/layout/%.gds: layout/%.py layout/place.py
	mkdir -p build/layout
	rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r $<; \
		status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

lvs: build/layout/core.gds cells/core.spice
	signoff run $(CORE_CONFIG) --only lvs

pex: build/layout/core.gds cells/core.spice
	signoff extract $(CORE_CONFIG) core

picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/picture.py
	klayout -zz -rd cell=$* -r layout/picture.py
