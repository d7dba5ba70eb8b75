#!/usr/bin/env bash
# Install what the project uses
set -euo pipefail
cd "$(dirname "$0")/.."

# Check the tools that come with the machine
for tool in ngspice signoff make iverilog vvp yosys openvaf openroad klayout; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the ihp-sg13g2 kit is not under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2/config.mk" ] || { echo "setup: OpenROAD-flow-scripts with ihp-sg13g2 is not at ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }

# Install Python packages
echo "setup: pip install"
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -e ".[plot,test]"
