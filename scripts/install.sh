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
for tool in ngspice signoff verilator g++ magic netgen klayout; do
    command -v "$tool" > /dev/null || missing "$tool is not on PATH"
done
test -n "${PDK_ROOT:-}" || missing "PDK_ROOT is not set; it must hold the sky130A kit"
test -d "$PDK_ROOT/sky130A" || missing "PDK_ROOT ($PDK_ROOT) holds no sky130A kit"

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
python3 -m pip install --quiet --disable-pip-version-check numpy pytest gdstk matplotlib \
    || missing "pip could not install numpy, pytest, gdstk and matplotlib"
python3 -c "import gdstk, matplotlib, numpy, pytest" \
    || missing "numpy, pytest, gdstk or matplotlib does not import after pip"
