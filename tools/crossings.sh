#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
config=records/crossings.toml
corners="ff_hot_low ff_hot_low_wcs ff_hot_low_bcs ss_cold_bcs ff_cold_wcs tt_cold tt_hot"

echo "ROWS AT THE CROSSINGS, EXTRACTED"
status=0
signoff run $config || status=$?

echo "OPERATING MARGINS, EXTRACTED NETS LESS SCHEMATIC VDSAT"
bash tools/margins.sh $config $corners
exit $status
