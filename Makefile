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
	@echo "Pending (signoff/pending):"; cat signoff/pending; echo
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

plots:
	signoff sim signoff/kelrail.toml gm_sweep --corner tt
	$(PYTHON) benches/plot_gm_sweep.py build/signoff/kelrail.sim.gm_sweep/spec/gm_sweep/tt/gm_sweep.txt -o doc/gm_sweep_tt.png

clean:
	rm -rf build
