# Mistwine
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise iip3 startup

.PHONY: setup coils budget typical check test signoff crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

coils:
	$(PYTHON) -m mistwine.coils

budget:
	$(PYTHON) -m mistwine.budget

# Run every bench once at the typical corner and print the table
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim signoff/mistwine.toml $$bench --corner tt --samples 0 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -v

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

# Crossings of passives against transistors, run outside CI
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
