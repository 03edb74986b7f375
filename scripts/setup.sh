#!/usr/bin/env bash
# Installs what the build, the tests and the benches use. Tools that the
# machine image carries (ngspice, Icarus, Verilator, Yosys, OpenSTA, signoff,
# the flow scripts under FLOW_HOME and the kit under PDK_ROOT) are checked, not installed.
set -euo pipefail

packages=(make g++ python3 python3-pip)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# pip first, for a python3 of its own; a system python3 that refuses pip takes the distribution's package
if ! python3 -c "import pytest" 2>/dev/null; then
    if ! python3 -m pip install -q pytest; then
        export DEBIAN_FRONTEND=noninteractive
        apt-get update -qq
        apt-get install -y -qq python3-pytest
    fi
fi

status=0
for tool in ngspice iverilog verilator yosys sta signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        status=1
    fi
done
if ! python3 -c 'import ctypes; ctypes.CDLL("libngspice.so")' 2>/dev/null; then
    echo "setup: ngspice's shared library (libngspice.so) cannot be loaded" >&2
    status=1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/asap7" ]; then
    echo "setup: the ASAP7 kit is not under PDK_ROOT" >&2
    status=1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -d "$FLOW_HOME/platforms/asap7" ]; then
    echo "setup: the OpenROAD flow scripts are not under FLOW_HOME" >&2
    status=1
fi
exit $status
