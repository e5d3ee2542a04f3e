#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${FLOW_WORK:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp TERM=xterm
export WORK_HOME=$work
export NUM_CORES=${NUM_CORES:-$(nproc)}

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
}

export RESULTS=$work/results/ihp-sg13g2/sorqclk_logic/base
for corner in slow fast; do
  CORNER=$corner openroad -no_init -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1
  cat "$work/timing_$corner.log"
done
