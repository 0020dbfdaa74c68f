# nene-pixel charge channel

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup check test mip signoff budget noise-compare crossings pending clean

setup:
	$(PYTHON) -c "import numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

check: test mip signoff

test:
	$(PYTHON) -m pytest -q tests

mip:
	signoff sim signoff/channel.toml function --corner tt

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

budget:
	$(PYTHON) budget/enc.py

NOISE_RUN := build/signoff/channel.sim.noise/spec/noise/tt

noise-compare:
	signoff sim signoff/channel.toml noise --corner tt --schematic
	cat $(NOISE_RUN)/run.log > build/noise_tt.log
	$(PYTHON) benches/noise_shares.py $(NOISE_RUN) >> build/noise_tt.log
	$(PYTHON) budget/enc.py compare build/noise_tt.log

CROSSING_CORNERS := ss_cold,ss_cold_rc_low,ff_hot,ff_hot_rc_high
CROSSING_BENCHES := pulse startup restart function

crossings:
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench at $(CROSSING_CORNERS), temp 0 and 70 C, vdd 1.62 and 1.98 V"; \
		signoff sim signoff/channel.toml $$bench --corner $(CROSSING_CORNERS) \
			--at temp=0,70 --at vdd=1.62,1.98 --out build/crossings/$$bench \
			> build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
