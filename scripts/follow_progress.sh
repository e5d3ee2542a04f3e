#!/usr/bin/env bash
# Usage: follow_progress.sh LOG COMMAND...
# Runs COMMAND and prints the progress lines that a bench writes to LOG while it runs; exits as COMMAND does.
set -uo pipefail
log=$1
shift

"$@" &
pid=$!

# signoff creates the bench's log once the run starts, and tail stops when the command ends.
while [ ! -f "$log" ] && kill -0 "$pid" 2>/dev/null; do
  sleep 2
done
if [ -f "$log" ]; then
  tail -n +1 -F --pid="$pid" "$log" 2>/dev/null | grep --line-buffered '^progress' >&2
fi

wait "$pid"
