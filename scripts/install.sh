#!/usr/bin/env bash
# ==============================================================================
# install.sh : Python packages that the project imports
# ==============================================================================
set -euo pipefail

python3 -m pip install --quiet --disable-pip-version-check numpy pytest

for tool in ngspice signoff verilator g++; do
    command -v "$tool" > /dev/null || { echo "install.sh: $tool is not on PATH"; exit 1; }
done
test -n "${PDK_ROOT:-}" || { echo "install.sh: PDK_ROOT is not set"; exit 1; }
