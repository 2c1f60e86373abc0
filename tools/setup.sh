#!/usr/bin/env bash
# Installs what the build and the tests use, where it is missing.
set -euo pipefail

missing=()
for tool in make iverilog yosys ngspice; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if ((${#missing[@]})); then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi
if ! command -v signoff >/dev/null; then
    echo "signoff is not installed; the project needs it for sign-off (see README)" >&2
    exit 1
fi
python3 -c "import pytest" 2>/dev/null || python3 -m pip install -q --disable-pip-version-check pytest
layout_python="${PYTHON_EXE:-python3}"
"$layout_python" -c "import gdstk" 2>/dev/null || "$layout_python" -m pip install -q --disable-pip-version-check "gdstk==1.0.2"
