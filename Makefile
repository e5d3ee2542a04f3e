PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
OSDI := build/va/vco_divider_phase.osdi

# A run piped into tee must still fail the target when signoff fails.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all build loop whole whole-preset model-record logic test pytest signoff tables benches plots clean

all: build

# ENVIRONMENT
$(VENV)/.stamp: pyproject.toml
	bash scripts/install_packages.sh
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

$(OSDI): va/vco_divider_phase.va
	mkdir -p build/va
	openvaf $< -o $@

build: $(VENV)/.stamp $(OSDI)

# MAIN JOB: the whole loop on transistors at tt, then its results table
whole: build
	signoff sim signoff/sorqclk.toml whole --corner tt | tee build/whole_tt.txt
	$(PY) -m sorqclk.report build/signoff/sorqclk.sim.whole/spec/whole/tt

# PRESET OF THE WHOLE LOOP: a long settle of the same deck, made again whenever a block of the loop changes
whole-preset: build
	signoff sim signoff/sorqclk.toml whole_settle --corner tt | tee build/whole_settle_tt.txt
	cp build/signoff/sorqclk.sim.whole_settle/spec/whole_settle/tt/whole_preset.json benches/whole_preset.json

# LOCK AT EVERY CORNER: settling runs, ten-cycle runs and the model's step responses
loop: build
	signoff sim signoff/sorqclk.toml loop --corner tt,slow,fast -j 3 | tee build/loop.txt

# MODEL PARAMETERS of the logic bench: the model bench at every corner, copied into tests/cases
model-record: build
	signoff sim signoff/sorqclk.toml model --corner tt,slow,fast -j 3 | tee build/model.txt
	$(PY) scripts/record_model.py

# LOGIC: the cocotb bench around the model and the reset test
logic: build
	signoff sim signoff/sorqclk.toml logic reset

# TESTS: pytest, then signoff on every configuration
test: build pytest signoff

pytest: $(VENV)/.stamp
	$(PY) -m pytest -q tests

signoff: build
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

# LONGER WORK, recorded by hand
tables: build
	@set -e; for corner in tt slow fast; do signoff sim signoff/sorqclk.toml tables --corner $$corner; done
	$(PY) scripts/gmid.py --collect

benches: build
	$(PY) scripts/bench_table.py --corner $(CORNER)

plots: $(VENV)/.stamp
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py
	$(PY) scripts/plot_noise.py

clean:
	rm -rf build
