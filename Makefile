# kelrail build and checks

PYTHON ?= python3
# KLayout's Python, for the layout picture
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout layout-plot results test unit signoff plots clean

all: tables layout results

tables:
	$(PYTHON) sizing/gmid.py build

# the script takes a second, so it runs every time
layout:
	$(PYTHON) layout/input_core.py -o build/layout/input_core.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/input_core.gds -o doc/input_core_layout.png

results:
	$(PYTHON) scripts/results_table.py --corner tt

test: unit layout signoff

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
