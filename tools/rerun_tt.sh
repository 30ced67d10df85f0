#!/usr/bin/env bash
# Usage: tools/rerun_tt.sh BENCH TAG SED_EXPRESSION [--schematic]
set -euo pipefail
cd "$(dirname "$0")/.."
bench=$1 tag=$2 edit=$3 form=${4:-}

signoff sim signoff/sarwi.toml "$bench" --corner tt --samples 0 $form > /dev/null
made=build/signoff/sarwi.sim.$bench
work=build/rerun/$tag/$bench
rm -rf "$work"
mkdir -p "$work"
cp "$made/spec/$bench/tt/run.sp" "$made/spec/$bench/tt/cells.spice" "$work/"
sed -i "$edit" "$work/run.sp"
start=$(date +%s%N)
(cd "$work" && SPICE_USERINIT_DIR="$PWD/../../../../$made/spice" PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || true
echo "$work $(( ($(date +%s%N) - start) / 1000000 )) ms"
