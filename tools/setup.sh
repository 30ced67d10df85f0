#!/usr/bin/env bash
set -euo pipefail

apt-get update -qq
apt-get install -y -qq make > /dev/null
python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest

missing=""
for tool in ngspice xschem signoff; do
  command -v "$tool" > /dev/null || missing="$missing $tool"
done
if [ -n "$missing" ]; then
  echo "setup: missing tools:$missing" >&2
  exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "setup: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2
  exit 1
fi
