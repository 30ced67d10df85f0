#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
config=records/crossings.toml
runs=build/signoff/crossings.sim
corners="ff_hot_low ff_hot_low_wcs ff_hot_low_bcs ss_cold_bcs ff_cold_wcs tt_cold tt_hot"

echo "ROWS AT THE CROSSINGS, EXTRACTED"
status=0
signoff run $config || status=$?

echo "OPERATING MARGINS, EXTRACTED NETS LESS SCHEMATIC VDSAT"
signoff sim $config saturation --schematic --samples 0 | grep "^saturation "
signoff sim $config operating --samples 0 | grep "^operating "
for corner in $corners; do
  echo "$corner: $(python3 tools/figures.py margins $runs.operating/spec/operating/$corner/run.log \
    $runs.saturation/spec/saturation/$corner/run.log | tr '\n' ' ')"
done
exit $status
