#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

echo "Made by make crossings_diff (bash tools/crossings_diff.sh), on sarwi_diff's extracted core"
status=0
bash tools/crossings.sh records/crossings_diff.toml || status=$?

echo "OPERATING MARGINS AT THE LOCKED CORNERS, EXTRACTED NETS LESS SCHEMATIC VDSAT"
bash tools/margins.sh signoff/sarwi_diff.toml tt ss_cold ss_hot ss_hot_bcs ff_cold
exit $status
