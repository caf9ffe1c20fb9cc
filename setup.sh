#!/usr/bin/env bash
# Oveflux set-up: the packages that make run and make check use
set -euo pipefail

# apt packages
need_apt=()
command -v make >/dev/null || need_apt+=(make)
command -v iverilog >/dev/null || need_apt+=(iverilog)
command -v ngspice >/dev/null || need_apt+=(ngspice)
command -v magic >/dev/null || need_apt+=(magic)
command -v netgen >/dev/null || need_apt+=(netgen-lvs)
command -v klayout >/dev/null || need_apt+=(klayout)
python3 -m pip --version >/dev/null 2>&1 || need_apt+=(python3-pip)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "setup: installing ${need_apt[*]}"
  apt-get update -q
  DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${need_apt[@]}"
fi

# PyPI packages that the project imports
for pkg in pytest gdstk numpy matplotlib; do
  if ! python3 -c "import $pkg" 2>/dev/null; then
    echo "setup: installing $pkg"
    python3 -m pip install -q "$pkg"
  fi
done

# Check what no package provides here: the kit and the sign-off command.
for t in signoff ngspice iverilog vvp magic netgen klayout; do
  command -v "$t" >/dev/null || { echo "setup: $t is not installed" >&2; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "setup: no sky130A kit under PDK_ROOT" >&2
  exit 1
fi
echo "setup: done"
