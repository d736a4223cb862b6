# kelrail build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables results test unit signoff plots clean

all: tables results

tables:
	$(PYTHON) sizing/gmid.py build

results:
	$(PYTHON) scripts/results_table.py --corner tt

test: unit signoff

unit:
	$(PYTHON) scripts/run_pytest.py tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

plots:
	$(PYTHON) benches/plot_gm_sweep.py

clean:
	rm -rf build
