# core layout, match and extraction
CORE_CONFIG := signoff/phoqlna_core.toml
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout lvs pex picture

layout: build/layout/core.gds

# klayout exits 0 when a script stops through SystemExit, so the file itself is checked. The kit's
# pcell library writes fixed file names in the temporary folder, so each run gets a folder of its own.
build/layout/core.gds: layout/core.py cells/gen/core_table.py
	mkdir -p build/layout
	rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/core.py; \
		status=$$?; rm -rf "$$scratch"; exit $$status
	test -s $@

lvs: build/layout/core.gds cells/core.spice
	signoff run $(CORE_CONFIG) --only lvs

pex: build/layout/core.gds cells/core.spice
	signoff extract $(CORE_CONFIG) core

picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/picture.py
	klayout -zz -r layout/picture.py
