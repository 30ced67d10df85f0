#!/usr/bin/env bash
# Usage: tools/margins.sh CONFIG CORNER...
set -euo pipefail
cd "$(dirname "$0")/.."
config=$1
shift
runs=build/signoff/$(basename "$config" .toml).sim

signoff sim "$config" saturation --schematic --samples 0 | grep "^saturation "
signoff sim "$config" operating --samples 0 | grep "^operating "
for corner in "$@"; do
  echo "$corner: $(python3 tools/figures.py margins $runs.operating/spec/operating/$corner/run.log \
    $runs.saturation/spec/saturation/$corner/run.log | tr '\n' ' ')"
done
