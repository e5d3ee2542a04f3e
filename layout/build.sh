#!/usr/bin/env bash
# GDS of div_iq, Magic's extraction of it, and that netlist with its fingers merged.
set -euo pipefail
python=${1:-.venv/bin/python}
"$python" layout/div_iq.py build/layout/div_iq.gds
signoff extract layout/extract.toml div_iq
"$python" scripts/merge_fingers.py build/extracted/div_iq.spice build/layout/div_iq.extracted.spice
