#!/usr/bin/env bash
# mobshift set-up
set -euo pipefail

# install the Python packages the benches and tests import
echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

# install the headless X server that make schematic-png runs xschem under
if ! command -v xvfb-run >/dev/null 2>&1; then
  echo "setup: xvfb"
  apt-get install -y xvfb >/dev/null || { apt-get update >/dev/null && apt-get install -y xvfb >/dev/null; } \
    || echo "setup: xvfb could not be installed, so make schematic-png will not run" >&2
fi

# check the tools the build and the benches call
echo "setup: tools"
missing=0
for tool in ngspice xschem yosys iverilog vvp signoff make; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: the ihp-sg13g2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  missing=1
fi
exit "$missing"
