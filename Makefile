# kelrail build and checks

# Python environment
# Every Python step, and every `python3` that signoff starts for a bench, runs in build/venv, made from
# requirements.txt on the Debian interpreter. pip keeps no cache and matplotlib keeps its own under build/,
# so an empty HOME will do.
BASE_PYTHON ?= /usr/bin/python3
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
VENV_STAMP := $(VENV)/requirements.txt
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# KLayout's Python, for the layout picture; the machine sets it
PYTHON_EXE ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout model layout-plot results test unit signoff plots datasheet startup-long gm-mismatch crossings loop-steps thd clean

all: tables layout model results

# the copy of requirements.txt inside the venv marks it as made from that file
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --requirement requirements.txt
	cp requirements.txt $@

tables: $(VENV_STAMP)
	$(PYTHON) sizing/gmid.py build

# the script takes a second, so it runs every time
layout: $(VENV_STAMP)
	$(PYTHON) layout/input_core.py -o build/layout/input_core.gds

# the Verilog-A model, which every sign-off run loads; OpenVAF takes a second, so it runs every time
model:
	mkdir -p build
	openvaf model/kelrail.va -o build/kelrail.osdi

layout-plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name KLayout's Python, the one with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py build/layout/input_core.gds -o doc/input_core_layout.png

results: layout model
	$(PYTHON) scripts/results_table.py --corner tt

test: unit layout model signoff

unit: $(VENV_STAMP)
	$(PYTHON) scripts/run_pytest.py tests

signoff: $(VENV_STAMP)
	@echo "Pending (signoff/pending):"; cat signoff/pending; echo
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

plots: layout
	signoff sim signoff/kelrail.toml gm_sweep --corner tt
	$(PYTHON) benches/plot_gm_sweep.py build/signoff/kelrail.sim.gm_sweep/spec/gm_sweep/tt/gm_sweep.txt -o doc/gm_sweep_tt.png

# doc/datasheet.md and its plots from the last whole `signoff run` of both configurations
datasheet: $(VENV_STAMP)
	$(PYTHON) scripts/datasheet.py build/signoff -o doc/datasheet.md

# Runs outside CI, recorded under doc/ whatever their outcome

RECORDS := build/records
OUTSIDE := benches/outside_ci.toml
STARTUP_LONG := signoff sim signoff/kelrail.toml startup --corner ss_cold --at cmside=-1 --at cmgap=0.4 --at runend=5m --at maxstep=200n -j 1 --out $(RECORDS)/startup_long
GM_MISMATCH := signoff sim $(OUTSIDE) gm_sweep --corner tt --samples 30 -j 4 --out $(RECORDS)/gm_mismatch
CROSSING_CORNERS := ss_1v98_cold,ss_1v98_hot,ff_1v62_cold,ff_1v62_hot,ff_hot_high_passives,ss_cold_low_passives
CROSSING_BENCHES := op ac_open ac_loop gm_sweep
LOOP_STEPS := signoff sim $(OUTSIDE) loop_steps --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out $(RECORDS)/loop_steps
THD_FIT := signoff sim signoff/kelrail.toml model --corner tt -j 1
crossing = signoff sim $(OUTSIDE) $(1) --corner $(CROSSING_CORNERS) --samples 0 -j 6 --out $(RECORDS)/crossings_$(1)

startup-long: layout
	mkdir -p $(RECORDS)
	$(STARTUP_LONG) > $(RECORDS)/startup_long.txt 2>&1; echo "exit status $$?" >> $(RECORDS)/startup_long.txt
	$(PYTHON) scripts/record_runs.py --title "Long start-up at ss_cold" --target startup-long \
		--run "$(STARTUP_LONG)" $(RECORDS)/startup_long.txt --lines "startup" -o doc/startup_long.rst

gm-mismatch: layout
	mkdir -p $(RECORDS)
	$(GM_MISMATCH) > $(RECORDS)/gm_mismatch.txt 2>&1; echo "exit status $$?" >> $(RECORDS)/gm_mismatch.txt
	$(PYTHON) scripts/record_runs.py --title "gm flatness over 30 seeds at tt" --target gm-mismatch \
		--run "$(GM_MISMATCH)" $(RECORDS)/gm_mismatch.txt --figure gm_dev_pct -o doc/gm_mismatch.rst

crossings: layout
	mkdir -p $(RECORDS)
	$(foreach bench,$(CROSSING_BENCHES),$(call crossing,$(bench)) > $(RECORDS)/crossings_$(bench).txt 2>&1; \
		echo "exit status $$?" >> $(RECORDS)/crossings_$(bench).txt;)
	$(PYTHON) scripts/record_runs.py --title "Crossings of the specification's ranges" --target crossings \
		$(foreach bench,$(CROSSING_BENCHES),--run "$(call crossing,$(bench))" $(RECORDS)/crossings_$(bench).txt) \
		--lines "least margin" --lines "ac_loop:" --lines "ac_open:" --lines "gm_sweep:" --corners $(OUTSIDE) \
		-o doc/crossings.rst

loop-steps: layout
	mkdir -p $(RECORDS)
	$(LOOP_STEPS) > $(RECORDS)/loop_steps.txt 2>&1; echo "exit status $$?" >> $(RECORDS)/loop_steps.txt
	$(PYTHON) scripts/record_runs.py --title "Square-root loop and VREF bypass through steps" --target loop-steps \
		--run "$(LOOP_STEPS)" $(RECORDS)/loop_steps.txt --lines "loop_steps:" -o doc/loop_steps.rst
	$(PYTHON) benches/plot_loop_steps.py $(RECORDS)/loop_steps/spec/loop_steps/tt/loop_steps.txt -o doc/loop_steps_tt.png

thd: layout model
	mkdir -p $(RECORDS)
	$(THD_FIT) > $(RECORDS)/thd_fit.txt 2>&1 || { cat $(RECORDS)/thd_fit.txt; exit 1; }
	$(PYTHON) model/thd.py --fitted build/signoff/kelrail.sim.model/spec/model/tt \
		--spice build/signoff/kelrail.sim.model/spice --run "$(THD_FIT)" -o doc/model_thd.rst

clean:
	rm -rf build
