#!/usr/bin/env bash
# potbuf set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# install missing tools from the distribution
export DEBIAN_FRONTEND=noninteractive
declare -A package=([ngspice]=ngspice [xschem]=xschem [yosys]=yosys [make]=make [iverilog]=iverilog
  [verilator]=verilator [magic]=magic [netgen]=netgen-lvs [klayout]=klayout)
need=()
for tool in "${!package[@]}"; do
  command -v "$tool" >/dev/null || need+=("${package[$tool]}")
done
if [ ${#need[@]} -gt 0 ]; then
  echo "installing ${need[*]}"
  apt-get update -q
  apt-get install -y -q "${need[@]}"
fi
for tool in signoff openroad sta; do
  if ! command -v "$tool" >/dev/null; then
    echo "$tool is not installed; the sign-off run needs it"
    exit 1
  fi
done

# make the Python environment that the Makefile puts first on PATH
if [ ! -x build/venv/bin/python3 ]; then
  echo "creating build/venv"
  python3 -m venv build/venv
fi
build/venv/bin/pip install --quiet numpy pytest klayout
echo "set-up done"
