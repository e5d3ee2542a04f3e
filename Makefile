PYTHON ?= /usr/bin/python3
VENV := .venv
MODEL_VENV := .venv-model
PY := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= 2
OSDI := build/va/vco_divider_phase.osdi
FLOW_GDS := build/flow/results/ihp-sg13g2/sorqclk_logic/base/6_final.gds

# A run piped into tee must still fail the target when signoff fails.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all build model layout loop loop-rate2 whole whole-preset model-record logic flow iq-search iq-variants iq-rate2 crossings test pytest signoff tables benches plots clean

all: build

# ENVIRONMENT
$(VENV)/.stamp: pyproject.toml
	bash scripts/install_packages.sh
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[chip]'
	touch $@

# MODEL ALONE: the loop model, numpy, scipy and python-control in a venv of its own, then its tests
# No chip tool or kit is needed, so install_packages.sh is not run.
MODEL_TESTS := tests/test_model.py tests/test_loopgain.py tests/test_model_examples.py

$(MODEL_VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(MODEL_VENV)
	$(MODEL_VENV)/bin/python -m pip install --quiet --upgrade pip
	$(MODEL_VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

model: $(MODEL_VENV)/.stamp
	$(MODEL_VENV)/bin/python -m pytest -q -m 'not rtl' $(MODEL_TESTS)

$(OSDI): va/vco_divider_phase.va
	mkdir -p build/va
	openvaf $< -o $@

build: $(VENV)/.stamp $(OSDI) layout

# LAYOUT of div_iq and its extraction with the fingers merged, never committed
layout: $(VENV)/.stamp
	bash layout/build.sh $(PY)

# MAIN JOB: the whole loop on transistors at tt, then its results table
# Its progress, simulated time against the run's end, is printed every 4 % of the run.
whole: build
	rm -rf build/signoff/sorqclk.sim.whole
	bash scripts/follow_progress.sh build/signoff/sorqclk.sim.whole/spec/whole/tt/command.log \
	  signoff sim signoff/sorqclk.toml whole --corner tt | tee build/whole_tt.txt
	$(PY) -m sorqclk.report build/signoff/sorqclk.sim.whole/spec/whole/tt

# PRESET OF THE WHOLE LOOP: a long settle of the same deck, made again whenever a block of the loop changes
whole-preset: build
	rm -rf build/signoff/sorqclk.sim.whole_settle
	bash scripts/follow_progress.sh build/signoff/sorqclk.sim.whole_settle/spec/whole_settle/tt/command.log \
	  signoff sim signoff/sorqclk.toml whole_settle --corner tt | tee build/whole_settle_tt.txt
	cp build/signoff/sorqclk.sim.whole_settle/spec/whole_settle/tt/whole_preset.json benches/whole_preset.json

# LOCK AT EVERY CORNER: settling runs, ten-cycle runs and the model's step responses
loop: build
	signoff sim signoff/sorqclk.toml loop --corner tt,slow,fast -j 3 | tee build/loop.txt

# LOCK AT THE SECOND RATE: the loop bench's settling run at 234.375 MHz with the rate capacitor in, every corner
loop-rate2: build
	signoff sim signoff/sorqclk.toml loop_rate2 --corner tt,slow,fast -j $(JOBS) --out build/signoff/loop_rate2 \
	  | tee build/loop_rate2.txt

# MODEL PARAMETERS of the logic bench: the gain bench at every row's corner and conditions (the three corners
# and the two crossings kept as rows), the model bench at the same five, merged into tests/cases
# The model bench reads the tuning of the lock band alone, so every band's curve comes from gain.
# A missed row still leaves its run's parameters, so they are recorded before the target fails.
RECORD = build/signoff/record
model-record: build
	status=0; \
	signoff sim signoff/sorqclk.toml gain -j 5 --out $(RECORD)/gain > build/gain.txt 2>&1 || status=1; \
	cat build/gain.txt; \
	signoff sim signoff/sorqclk.toml model --corner tt,slow,fast -j 3 --out $(RECORD)/model > build/model.txt 2>&1 \
	  || status=1; \
	cat build/model.txt; \
	signoff sim signoff/sorqclk.toml model --corner slow --at temp=-40 --at vdd=1.14 --out $(RECORD)/model_ss_cold \
	  > build/model_ss_cold.txt 2>&1 || status=1; \
	cat build/model_ss_cold.txt; \
	signoff sim signoff/sorqclk.toml model --corner fast --at temp=125 --at vdd=1.14 --out $(RECORD)/model_ff_hot_low \
	  > build/model_ff_hot_low.txt 2>&1 || status=1; \
	cat build/model_ff_hot_low.txt; \
	$(PY) scripts/record_model.py && exit $$status

# LOGIC: the cocotb bench around the model and the reset test
logic: build
	signoff sim signoff/sorqclk.toml logic reset

# LOGIC FLOW: the stock OpenROAD flow on rtl/, timed at the slow and fast Liberty corners
flow: $(VENV)/.stamp
	@mkdir -p build
	signoff sim signoff/sorqclk.toml flow | tee build/flow.txt

# CLOSED TRIM SEARCH on transistors, once a corner, against the codes that the iq bench computes
iq-search: build
	signoff sim signoff/sorqclk.toml iq_search --corner tt,slow,fast --samples 2 -j 3 | tee build/iq_search.txt
	$(PY) scripts/record_iq_search.py

# I/Q AT THE SECOND RATE: the iq bench's 20 samples at tt with div_iq driven at 7.50 GHz
iq-rate2: build
	signoff sim signoff/sorqclk.toml iq_rate2 --corner tt --samples 20 -j $(JOBS) --out build/signoff/iq_rate2 \
	  | tee build/iq_rate2.txt

# SPACING SIZING STUDY: the iq bench at slow, then chosen samples with div_iq's sizes edited
iq-variants: build
	signoff sim signoff/sorqclk.toml iq --corner slow --samples 20 | tee build/iq_slow.txt
	$(PY) scripts/iq_variants.py --samples $$(seq 1 20) -j 3

# CROSSINGS: each block's shortest bench and the gain and model benches at the crossings of the corners, outside CI
crossings: build
	$(PY) scripts/crossings.py

# TESTS: pytest, then signoff on every configuration
test: build pytest signoff

pytest: $(VENV)/.stamp
	$(PY) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn once both are done.
signoff: build
	@mkdir -p build; rm -f build/signoff_*.status build/signoff_*.log; status=0; names=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); names="$$names $$name"; \
	  ( signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; \
	wait; \
	for name in $$names; do \
	  echo "signoff run signoff/$$name.toml"; cat build/signoff_$$name.log; \
	  code=$$(cat build/signoff_$$name.status 2>/dev/null || echo 1); \
	  [ "$$code" = 0 ] || { echo "signoff run signoff/$$name.toml exited $$code"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; \
	if [ -r signoff/pending ]; then grep -v '^#' signoff/pending || true; else echo "signoff/pending is missing"; status=1; fi; \
	exit $$status

# LONGER WORK, recorded by hand
tables: build
	@set -e; for corner in tt slow fast; do signoff sim signoff/sorqclk.toml tables --corner $$corner; done
	$(PY) scripts/gmid.py --collect

benches: build
	$(PY) scripts/bench_table.py --corner $(CORNER)

plots: $(VENV)/.stamp layout $(FLOW_GDS)
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py
	$(PY) scripts/plot_noise.py
	$(PY) scripts/plot_layout.py build/layout/div_iq.gds doc/img/layout_div_iq.png
	$(PY) scripts/plot_layout.py $(FLOW_GDS) doc/img/layout_logic.png

# The routed logic on one core, as the flow bench runs it
$(FLOW_GDS): $(wildcard rtl/*.sv) $(wildcard flow/*)
	NUM_CORES=1 bash flow/run.sh

clean:
	rm -rf build
