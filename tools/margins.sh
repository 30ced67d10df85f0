#!/usr/bin/env bash
# Usage: tools/margins.sh CONFIG CORNER...
set -euo pipefail
cd "$(dirname "$0")/.."
config=$1
shift
runs=build/signoff/$(basename "$config" .toml).sim

signoff sim "$config" saturation --schematic --samples 0 | grep "^saturation "
signoff sim "$config" operating --samples 0 | grep "^operating "
# sarwi_diff's saturation figures come from its post, in post.log
for corner in "$@"; do
  saturation=$runs.saturation/spec/saturation/$corner/run.log
  [ -f "${saturation%run.log}post.log" ] && saturation=${saturation%run.log}post.log
  echo "$corner: $(python3 tools/figures.py margins $runs.operating/spec/operating/$corner/run.log \
    $saturation | tr '\n' ' ')"
done
