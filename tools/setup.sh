#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# SYSTEM PACKAGES
apt-get update -qq
apt-get install -y -qq make python3-venv > /dev/null

# PYTHON ENVIRONMENT
# Debian's python3 refuses pip, so the packages go into a virtual environment that make puts first on PATH.
python3 -m venv build/venv
build/venv/bin/python -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# TOOLS AND KIT
missing=""
for tool in ngspice openvaf xschem magic klayout netgen signoff; do
  command -v "$tool" > /dev/null || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: missing tools:$missing" >&2
  exit 1
fi
if ! "${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db, klayout.lay" 2> /dev/null; then
  echo "setup: no Python with the klayout module at ${PYTHON_EXE:-/opt/eda/bin/python3} (set PYTHON_EXE)" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi
