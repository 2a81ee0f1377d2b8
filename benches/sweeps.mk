# mismatch and crossing sweeps, outside CI
SWEEPS := build/sweeps
MC_BENCHES := resolve tune rf
MC_SAMPLES := 30
SWEEP_JOBS ?= 2
MC_SIM = signoff sim benches/mismatch.toml $(MC_BENCHES) --corner tt --samples $(MC_SAMPLES) -j $(SWEEP_JOBS)
CROSSINGS := ss_cold ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := rf tune op power resolve logic_smoke
CROSSING_SIM = signoff sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(SWEEP_JOBS) --corner
PACKAGE_CORNERS ?= tt ss_cold ff_hot
PACKAGE_JOBS ?= 2
PACKAGE_SIM = signoff sim benches/package.toml package --samples 0 -j 1 --corner
MIXER_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
MIXER_BANDS ?= 0,1,2,3
MIXER_JOBS ?= 2
MIXER_SIM = signoff sim benches/mixer.toml mixer_chain --samples 0 --at band=$(MIXER_BANDS) -j $(MIXER_JOBS) --corner

.PHONY: rules mc crossings package mixer

# own measure of LU.b and the wide-metal spacing on every drawn block
rules: $(DRAWN:%=build/layout/%.gds)
	status=0; for cell in $(DRAWN); do \
		echo "layout rules on $$cell"; python3 tools/layout_rules.py build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# the page is written even where a row misses, and the target then fails with the run's status
mc: build
	rm -rf $(SWEEPS)/mc
	mkdir -p $(SWEEPS)
	commit=$$(git log -1 --format=%h) && test -n "$$commit" || exit 1; \
	start=$$(date +%s); status=0; \
	$(MC_SIM) --out $(SWEEPS)/mc > $(SWEEPS)/mc.log 2>&1 || status=1; \
	tail -n 3 $(SWEEPS)/mc.log; \
	python3 benches/sweep_table.py --config benches/mismatch.toml --output doc/mismatch.rst \
		--command "$(MC_SIM)" --date $$(date +%F) --commit $$commit \
		--minutes $$(( ($$(date +%s) - start + 30) / 60 )) \
		mismatch --values $(SWEEPS)/mc/spec/values.csv --log $(SWEEPS)/mc.log || status=1; \
	exit $$status

crossings: build
	rm -rf $(SWEEPS)/crossings
	mkdir -p $(SWEEPS)/crossings
	commit=$$(git log -1 --format=%h) && test -n "$$commit" || exit 1; \
	start=$$(date +%s); status=0; \
	for corner in $(CROSSINGS); do \
		$(CROSSING_SIM) $$corner --out $(SWEEPS)/crossings/$$corner > $(SWEEPS)/crossings/$$corner.log 2>&1 || status=1; \
		tail -n 1 $(SWEEPS)/crossings/$$corner.log; \
	done; \
	python3 benches/sweep_table.py --config benches/crossings.toml --output doc/crossings.rst \
		--command "$(CROSSING_SIM) CORNER" --date $$(date +%F) --commit $$commit \
		--minutes $$(( ($$(date +%s) - start + 30) / 60 )) \
		crossings $(foreach corner,$(CROSSINGS),$(SWEEPS)/crossings/$(corner).log) || status=1; \
	exit $$status

# the driver runs PACKAGE_JOBS ngspice at a time, one corner after another; no page is written unless every corner ran
package: build
	rm -rf $(SWEEPS)/package
	mkdir -p $(SWEEPS)/package
	commit=$$(git log -1 --format=%h) && test -n "$$commit" || exit 1; \
	start=$$(date +%s); \
	for corner in $(PACKAGE_CORNERS); do \
		PACKAGE_JOBS=$(PACKAGE_JOBS) $(PACKAGE_SIM) $$corner --out $(SWEEPS)/package/$$corner > $(SWEEPS)/package/$$corner.log 2>&1 || exit 1; \
		tail -n 1 $(SWEEPS)/package/$$corner.log; \
	done; \
	python3 benches/package_table.py --config benches/package.toml --output doc/package.rst \
		--command "$(PACKAGE_SIM) CORNER" --date $$(date +%F) --commit $$commit \
		--minutes $$(( ($$(date +%s) - start + 30) / 60 )) \
		$(foreach corner,$(PACKAGE_CORNERS),$(SWEEPS)/package/$(corner))

# whole-chain transients with the mixer, every band and corner, each of a few minutes; the page is
# written even where a point misses or fails, and the target then fails with the run's status
mixer: build
	rm -rf $(SWEEPS)/mixer
	mkdir -p $(SWEEPS)/mixer
	commit=$$(git log -1 --format=%h) && test -n "$$commit" || exit 1; \
	start=$$(date +%s); status=0; \
	for corner in $(MIXER_CORNERS); do \
		$(MIXER_SIM) $$corner --out $(SWEEPS)/mixer/$$corner > $(SWEEPS)/mixer/$$corner.log 2>&1 || status=1; \
		tail -n 1 $(SWEEPS)/mixer/$$corner.log; \
	done; \
	python3 benches/mixer_table.py --config benches/mixer.toml --output doc/mixer.rst \
		--command "$(MIXER_SIM) CORNER" --date $$(date +%F) --commit $$commit --bands $(MIXER_BANDS) \
		--minutes $$(( ($$(date +%s) - start + 30) / 60 )) \
		$(foreach corner,$(MIXER_CORNERS),$(SWEEPS)/mixer/$(corner)) || status=1; \
	exit $$status
