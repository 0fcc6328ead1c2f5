#!/usr/bin/env bash
# Installs what the benches and tests use; the simulators come with the machine.
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in ngspice signoff; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: $tool is not on PATH; the project needs it (see README)" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: PDK_ROOT must hold ihp-sg13g2" >&2
    exit 1
fi

if ! python3 -c "import numpy, scipy, pytest, matplotlib" >/dev/null 2>&1; then
    python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
fi
