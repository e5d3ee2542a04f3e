#!/usr/bin/env bash
# Debian packages the build uses; installs only what is missing.
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
packages="make rsync git python3 python3-venv python3-dev"
missing=""
for package in $packages; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  apt-get update -q
  apt-get install -y -q $missing
fi

# TOOLS OF THE CHIP MACHINE: installed with the image, so a missing one stops the build here
for tool in ngspice openvaf signoff iverilog vvp klayout; do
  command -v "$tool" >/dev/null || { echo "$tool is not installed on this machine" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
