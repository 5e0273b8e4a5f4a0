#!/usr/bin/env bash
# mobshift set-up
set -euo pipefail

# install the Python packages the benches and tests import
echo "setup: Python packages"
python3 -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

# check the tools the build and the benches call
echo "setup: tools"
missing=0
for tool in ngspice xschem yosys iverilog vvp openroad sta signoff make; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: the ihp-sg13g2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2
  missing=1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
  echo "setup: OpenROAD-flow-scripts is not under ${FLOW_HOME:-/opt/orfs/flow}" >&2
  missing=1
fi
exit "$missing"
