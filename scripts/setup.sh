#!/usr/bin/env bash
# Debian packages and the Python venv for the harness; safe to run again
set -euo pipefail
venv=${1:?usage: setup.sh VENV}
top=$(cd "$(dirname "$0")/.." && pwd)

packages=(cmake g++ make catch2 nlohmann-json3-dev tcl)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if ((${#missing[@]})); then
  echo "setup: installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in signoff klayout magic netgen ngspice iverilog vvp openroad yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }

if [ ! -x "$venv/bin/python" ]; then
  python3 -m venv "$venv"
fi
"$venv/bin/python" -m pip install -q --disable-pip-version-check -r "$top/tests/requirements.txt"
