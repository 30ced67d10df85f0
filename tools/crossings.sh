#!/usr/bin/env bash
# Usage: tools/crossings.sh [CONFIG], sarwi's crossings by default
set -euo pipefail
cd "$(dirname "$0")/.."
config=${1:-records/crossings.toml}
corners="ff_hot_low ff_hot_low_wcs ff_hot_low_bcs ss_cold_bcs ff_cold_wcs tt_cold tt_hot"

# A cell with a layout key is simulated from its extraction, any other from its schematic
if grep -q '^layout = ' "$config"; then view=EXTRACTED; else view=SCHEMATIC; fi

echo "ROWS AT THE CROSSINGS, $view"
status=0
signoff run "$config" || status=$?
cat "build/signoff/$(basename "$config" .toml)/spec/table.md" || status=1

echo "OPERATING MARGINS, $view NETS LESS SCHEMATIC VDSAT"
bash tools/margins.sh "$config" $corners
exit $status
