#!/usr/bin/env bash
# ==============================================================================
# install.sh : Python packages and tool checks
# ==============================================================================
set -euo pipefail

missing() {
    echo "install.sh: $1" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
command -v python3 > /dev/null || missing "python3 is not on PATH"
for tool in ngspice signoff verilator iverilog vvp g++ magic netgen klayout make yosys openroad sta; do
    command -v "$tool" > /dev/null || missing "$tool is not on PATH"
done
test -n "${PDK_ROOT:-}" || missing "PDK_ROOT is not set; it must hold the sky130A kit"
test -d "$PDK_ROOT/sky130A" || missing "PDK_ROOT ($PDK_ROOT) holds no sky130A kit"
test -n "${FLOW_HOME:-}" || missing "FLOW_HOME is not set; it must point at the ORFS flow folder"
test -f "$FLOW_HOME/Makefile" || missing "FLOW_HOME ($FLOW_HOME) holds no ORFS Makefile"
test -d "$FLOW_HOME/platforms/sky130hd" || missing "FLOW_HOME ($FLOW_HOME) has no sky130hd platform"

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
python3 -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib \
    || missing "pip could not install numpy, pytest, gdstk and matplotlib"
python3 -c "import gdstk, matplotlib, numpy, pytest" \
    || missing "numpy, pytest, gdstk or matplotlib does not import after pip"
