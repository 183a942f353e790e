#!/usr/bin/env bash
# potbuf set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# install missing tools from the distribution
export DEBIAN_FRONTEND=noninteractive
need=()
for tool in ngspice xschem yosys make; do
  command -v "$tool" >/dev/null || need+=("$tool")
done
if [ ${#need[@]} -gt 0 ]; then
  echo "installing ${need[*]}"
  apt-get update -q
  apt-get install -y -q "${need[@]}"
fi
if ! command -v signoff >/dev/null; then
  echo "signoff is not installed; it is needed for every bench and the sign-off run"
  exit 1
fi

# make the Python environment that the Makefile puts first on PATH
if [ ! -x build/venv/bin/python3 ]; then
  echo "creating build/venv"
  python3 -m venv build/venv
fi
build/venv/bin/pip install --quiet numpy pytest klayout
echo "set-up done"
