# Mistwine
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
# The amplifier's configurations hold the whole specification, so they run with the release bars.
# The VCO's rows are the project's own, and any it misses stand in signoff/pending.
RELEASE_CONFIGS := signoff/mistwine.toml signoff/lna_core.toml
OPEN_CONFIGS := signoff/vco.toml
BENCHES := sparam noise iip3 gain_edge startup
DATASHEET_RUNS ?= build/signoff/mistwine build/signoff/lna_core
DATASHEET_OPTIONS ?=

.PHONY: setup coils budget layout runs picture rules typical long long-ramp long-p1db long-iip3 long-vco long-vco-crossings datasheet check test signoff clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

coils: setup
	$(PYTHON) -m mistwine.coils

budget: setup
	$(PYTHON) -m mistwine.budget

# Draw lna_core with the PDK's PCells
layout:
	$(PYTHON_EXE) layout/lna_core.py

# Take the drawn in-core runs into the coil models
runs: layout
	cp build/gds/lna_core_runs.toml layout/lna_core_runs.toml
	$(MAKE) --no-print-directory coils

# Picture of the drawn core in doc/
picture: layout
	klayout -zz -rd gds=build/gds/lna_core.gds -rd png=doc/lna_core.png -r layout/render.py

# LU.b and the space beside wide lines on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds

# Run every bench once at the typical corner and print the table
typical: setup
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/mistwine.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Records too long for CI, in doc/long_runs.md
long: long-ramp long-p1db long-iip3 long-vco long-vco-crossings

# Bias start-up from a 100 us supply ramp, on the schematic
long-ramp: setup
	@for corner in tt ss_cold ss_hot ff_cold; do \
		signoff sim benches/long/long.toml slow_ramp --corner $$corner --samples 0 || exit 1; \
	done

# Datasheet from a sign-off run
datasheet: setup
	$(PYTHON) -m mistwine.datasheet $(DATASHEET_OPTIONS) $(DATASHEET_RUNS)

# Input P1dB at 6 GHz on the extracted core
long-p1db: setup layout
	signoff sim benches/long/long_core.toml p1db --corner tt --samples 0

# VCO start-up from a supply ramp, phase noise and mismatch, on the schematic
long-vco: setup
	signoff run benches/long/vco_long.toml

# VCO band table and start-up at slow and cold at 1.32 V and fast and hot at 1.08 V
long-vco-crossings: setup
	signoff sim benches/long/vco_crossings.toml vco_band --corner ss_cold_high,ff_hot_low --samples 0
	signoff sim benches/long/vco_crossings.toml vco_startup --corner ss_cold_high,ff_hot_low --samples 0

# IIP3 at 5.5, 6.0 and 6.5 GHz on the extracted core
long-iip3: setup layout
	signoff sim benches/long/long_core.toml iip3_band --corner tt --samples 0

test:
	$(PYTHON) -m pytest -v

signoff:
	@for config in $(RELEASE_CONFIGS); do \
		echo "== signoff run --release $$config"; \
		signoff run --release $$config || exit 1; \
	done
	@for config in $(OPEN_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: setup
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
