PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
OSDI := build/va/vco_divider_phase.osdi

.PHONY: all build loop test pytest signoff tables benches plots clean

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
loop: build
	signoff sim signoff/sorqclk.toml loop --corner tt | tee build/loop_tt.txt
	$(PY) -m sorqclk.report build/signoff/sorqclk.sim.loop/spec/loop/tt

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
tables: $(VENV)/.stamp
	$(PY) scripts/gmid.py

benches: $(VENV)/.stamp
	@set -e; for deck in benches/*.sp; do \
	  echo "== $$deck $(CORNER)"; $(PY) -m sorqclk.bench $$deck --corner $(CORNER); \
	done

plots: $(VENV)/.stamp
	$(PY) scripts/plot_tuning.py
	$(PY) scripts/plot_lock.py build/signoff/sorqclk.sim.loop/spec/loop/tt

clean:
	rm -rf build
