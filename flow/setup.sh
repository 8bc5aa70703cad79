#!/usr/bin/env bash
# Debian packages of the flow, then the tools that come with the machine
set -euo pipefail

packages="make python3"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: install$missing (apt-get needs root)" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
fi

status=0
for tool in magic netgen ngspice signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        status=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2
    status=1
fi
if ! "${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null; then
    echo "setup: ${PYTHON_EXE:-python3} has no klayout module" >&2
    status=1
fi
if [ "$status" -ne 0 ]; then
    exit $status
fi

# Python packages of the sizing study and the tests, in a venv that also sees the klayout module
venv=build/venv
if [ ! -x "$venv/bin/python" ]; then
    "${PYTHON_EXE:-python3}" -m venv --system-site-packages "$venv"
fi
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check --no-input \
    -r sizing/requirements.txt -r tests/requirements.txt
"$venv/bin/python" -c "import skrf, matplotlib, numpy" || { echo "setup: $venv lacks the sizing packages" >&2; exit 1; }
"$venv/bin/python" -c "import pytest" || { echo "setup: $venv lacks pytest" >&2; exit 1; }
