# nene-pixel charge channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup check test mip layout model signoff budget noise-compare crossings leakage plots plot-inputs records trim-record pending clean

setup:
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@for tool in ngspice magic netgen klayout openvaf signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

check: test layout model mip signoff

test:
	$(PYTHON) -m pytest -q tests

mip: layout
	signoff sim signoff/channel.toml function --corner tt

# The csa core is drawn by its script into build/layout. A stale .mag would be
# painted over, so the folder is emptied first.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/csa.tcl </dev/null >magic.log 2>&1 \
		|| { tail -5 magic.log; exit 1; }
	@test -s build/layout/csa.gds || { echo "layout: build/layout/csa.gds was not written"; exit 1; }
	@grep "^floorplan" build/layout/magic.log

# The Verilog-A model is compiled by OpenVAF into build/model, which the model
# bench loads.
model:
	@mkdir -p build/model
	openvaf model/channel.va -o build/model/channel.osdi
	@test -s build/model/channel.osdi || { echo "model: build/model/channel.osdi was not written"; exit 1; }

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

budget:
	$(PYTHON) budget/enc.py

NOISE_RUN := build/signoff/channel.sim.noise/spec/noise/tt

# The table goes to a part file that is renamed only when enc.py succeeds, so a
# failed run leaves no build/noise_compare.txt behind for make plots.
noise-compare: layout
	rm -f build/noise_compare.txt build/noise_compare.part
	signoff sim signoff/channel.toml noise --corner tt --schematic
	cat $(NOISE_RUN)/run.log > build/noise_tt.log
	$(PYTHON) benches/noise_shares.py $(NOISE_RUN) >> build/noise_tt.log
	bash -o pipefail -c '$(PYTHON) budget/enc.py compare build/noise_tt.log | tee build/noise_compare.part'
	mv build/noise_compare.part build/noise_compare.txt

JOBS ?= 8
CROSSING_CORNERS := ss_cold,ss_cold_rc_low,ff_hot,ff_hot_rc_high
CROSSING_BENCHES := pulse startup restart function noise power
TYPICAL_CROSSINGS := tt_rc_low,tt_rc_high

# The typical process with low and high passives is a corner of the records
# configuration only.
crossings: layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $(CROSSING_CORNERS), temp 0 and 70 C, vdd 1.62 and 1.98 V"; \
		signoff sim signoff/channel.toml $$bench --corner $(CROSSING_CORNERS) -j $(JOBS) \
			--at temp=0,70 --at vdd=1.62,1.98 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
		echo "== $$bench at $(TYPICAL_CROSSINGS), temp 0 and 70 C, vdd 1.8 V"; \
		signoff sim benches/records/records.toml $$bench --corner $(TYPICAL_CROSSINGS) -j $(JOBS) \
			--at temp=0,70 --out build/crossings/$$bench-typical \
			> build/crossings/$$bench-typical.log 2>&1 || status=1; \
		cat build/crossings/$$bench-typical.log; \
	done; exit $$status

# Detector leakage range at tt and ss_cold, with its table
LEAKAGE_JOBS ?= 4
LEAKAGE_CORNERS := tt,ss_cold
LEAKAGE_CURRENTS := 0,0.1n,0.5n,1n,3n,5n
LEAKAGE_BENCHES := function recovery noise

# signoff sim exits 1 whenever a row misses its limit, which ENC and the MIP do
# at the higher leakages, so its status is printed but not taken as the verdict.
# A run that fails prints no figures, and the table script stops on that.
leakage: layout model
	@mkdir -p build/leakage
	@for bench in $(LEAKAGE_BENCHES); do \
		echo "== $$bench at $(LEAKAGE_CORNERS), ileak $(LEAKAGE_CURRENTS)"; \
		signoff sim signoff/channel.toml $$bench --corner $(LEAKAGE_CORNERS) -j $(LEAKAGE_JOBS) \
			--at ileak=$(LEAKAGE_CURRENTS) --out build/leakage/$$bench \
			> build/leakage/$$bench.log 2>&1; \
		status=$$?; \
		cat build/leakage/$$bench.log; \
		echo "signoff sim $$bench: exit status $$status"; \
	done
	@echo "== model at $(LEAKAGE_CORNERS), its ENC from 0.1 to 5 nA"
	@signoff sim signoff/channel.toml model --corner $(LEAKAGE_CORNERS) -j $(LEAKAGE_JOBS) \
		--out build/leakage/model > build/leakage/model.log 2>&1; \
	status=$$?; \
	cat build/leakage/model.log; \
	echo "signoff sim model: exit status $$status"; \
	[ $$status -le 1 ] || exit $$status
	$(PYTHON) benches/leakage_table.py build/leakage --corners $(LEAKAGE_CORNERS) \
		--leakages $(LEAKAGE_CURRENTS) --out build/leakage/table.rst

# Datasheet figures in doc/
# The model bench is run here at the five corners, and it needs
# build/model/channel.osdi from make model. The supply bench is run at tt. The
# other inputs take long to make and are not rerun here: the noise runs of make
# leakage, the model's leakage sweep at tt and ss_cold in build/leakage/model,
# and build/noise_compare.txt from make noise-compare. plot-inputs stops first
# when one of them is missing. signoff sim exits 1 when the model misses its row
# at a corner, which the pulse figure should still show, so that status is
# printed and pulse.py judges the files. Any other failing status stops the
# target.
PLOT_CORNERS := tt,ss_cold,ff_hot,ss_cold_rc_low,ff_hot_rc_high

plots: plot-inputs layout model
	@mkdir -p build/plots
	@echo "== model at $(PLOT_CORNERS)"
	@signoff sim signoff/channel.toml model --corner $(PLOT_CORNERS) -j $(JOBS) --out build/plots/model \
		> build/plots/model.log 2>&1; \
	status=$$?; \
	cat build/plots/model.log; \
	echo "signoff sim model: exit status $$status"; \
	[ $$status -le 1 ] || exit $$status
	$(PYTHON) doc/plots/pulse.py build/plots/model doc/pulse_corners.png
	@echo "== supply at tt"
	@signoff sim signoff/channel.toml supply --corner tt --out build/plots/supply \
		> build/plots/supply.log 2>&1; \
	status=$$?; \
	cat build/plots/supply.log; \
	echo "signoff sim supply: exit status $$status"; \
	[ $$status -le 1 ] || exit $$status
	$(PYTHON) doc/plots/supply.py build/plots/supply/spec/supply/tt/supply_ac.txt doc/supply_rejection.png
	$(PYTHON) doc/plots/enc_leakage.py build/leakage doc/enc_leakage.png
	$(PYTHON) doc/plots/noise_budget.py build/noise_compare.txt doc/noise_budget.png
	klayout -zz -r layout/render_png.py -rd gds=build/layout/csa.gds -rd png=doc/csa_layout.png

plot-inputs:
	@test -f build/noise_compare.txt || { echo "plots: build/noise_compare.txt is missing, run make noise-compare first"; exit 1; }
	@test -d build/leakage/noise/spec/noise || { echo "plots: build/leakage/noise holds no runs, run make leakage first"; exit 1; }
	@test -d build/leakage/model/spec/model || { echo "plots: build/leakage/model holds no model runs, run make leakage first"; exit 1; }

# Supply events too long for CI, at ss_cold, and the drift and supply ripple at tt
records: layout
	@mkdir -p build/records
	@status=0; for bench in dip_1v0 ramp_1ms drift_2ms ripple_10k supply_100k; do \
		corner=ss_cold; case $$bench in drift_2ms|supply_100k) corner=tt;; esac; \
		echo "== $$bench at $$corner"; \
		signoff sim benches/records/records.toml $$bench --corner $$corner --out build/records/$$bench \
			> build/records/$$bench.log 2>&1 || status=1; \
		cat build/records/$$bench.log; \
	done; exit $$status

# Trim through test_in at 27 C, the chosen code held over temperature and supply
# Each corner's code is chosen at its own supply, once through test_in and once
# with detector hits, then held at 0 and 70 C and 1.62 and 1.98 V. signoff sim
# exits 1 when a run misses a row, which the record should still show, so only
# a higher status stops the target and the table script judges the runs.
# TRIM_VIEW=schematic runs the csa as a schematic.
TRIM_VIEW ?= extracted
TRIM_JOBS ?= 2
TRIM_RECORD_CORNERS := tt ss_cold ss_cold_rc_low ff_hot ff_hot_rc_high
TRIM_FLAG := $(if $(filter schematic,$(TRIM_VIEW)),--schematic,)
TRIM_LAYOUT := $(if $(filter schematic,$(TRIM_VIEW)),,layout)
TRIM_SIM = signoff sim signoff/channel.toml pulse $(TRIM_FLAG) -j $(TRIM_JOBS)
comma := ,
empty :=
space := $(empty) $(empty)

trim-record: $(TRIM_LAYOUT)
	rm -rf build/trim_record
	@mkdir -p build/trim_record
	@echo "== search through test_in at 27 C"
	@$(TRIM_SIM) --corner $(subst $(space),$(comma),$(TRIM_RECORD_CORNERS)) --at temp=27 \
		--out build/trim_record/search_test > build/trim_record/search_test.log 2>&1; \
	status=$$?; cat build/trim_record/search_test.log; [ $$status -le 1 ] || exit $$status
	@echo "== search with detector hits at 27 C"
	@$(TRIM_SIM) --corner $(subst $(space),$(comma),$(TRIM_RECORD_CORNERS)) --at temp=27 --at search_by_test=0 \
		--out build/trim_record/search_detector > build/trim_record/search_detector.log 2>&1; \
	status=$$?; cat build/trim_record/search_detector.log; [ $$status -le 1 ] || exit $$status
	@for corner in $(TRIM_RECORD_CORNERS); do \
		code=$$($(PYTHON) benches/trim_record.py code build/trim_record/search_test $$corner \
			--corners $(subst $(space),$(comma),$(TRIM_RECORD_CORNERS))) || exit 1; \
		echo "== $$corner at code $$code, 0 and 70 C, 1.62 and 1.98 V"; \
		$(TRIM_SIM) --corner $$corner --at temp=0,70 --at vdd=1.62,1.98 --at fixed_code=$$code \
			--out build/trim_record/fixed_$$corner > build/trim_record/fixed_$$corner.log 2>&1; \
		status=$$?; cat build/trim_record/fixed_$$corner.log; [ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) benches/trim_record.py table build/trim_record --out build/trim_record/table.csv \
		--corners $(subst $(space),$(comma),$(TRIM_RECORD_CORNERS))
	$(PYTHON) benches/trim_record.py doc build/trim_record/table.csv --view $(TRIM_VIEW) --out doc/trim_record.rst

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
