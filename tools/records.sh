#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

echo "OPERATING POINT AT EVERY CORNER"
signoff sim signoff/sarwi.toml operating --schematic --samples 0 | grep "^operating "

echo "NOISE BUDGET, TT AND SS_HOT"
signoff sim signoff/sarwi.toml noise --samples 0 > /dev/null
for corner in tt ss_hot; do
  echo "$corner:"
  python3 bench/noise_budget.py build/signoff/sarwi.sim.noise/spec/noise/$corner/run.log
done

echo "BENCHES WITH THE OPERATING-POINT SEARCH DISABLED"
status=0
for bench in sp noise supply power tone twotone operating; do
  read -r folder seconds < <(tools/rerun_tt.sh "$bench" no_op_search 's/^\.option seed=1.*/& noopiter gminsteps=0 srcsteps=0/')
  fallback=$(grep -c "Transient op finished" "$folder/run.log" || true)
  printed=$(grep -cE "^(s21_db|nf_db|rejection_db|power_mw|gain_db|m1_ua) = |twotone runs done" "$folder/run.log" || true)
  echo "$bench: transient fallback used $fallback times, figures printed $printed"
  if [ "$fallback" -eq 0 ] || [ "$printed" -ne 0 ]; then status=1; fi
done

echo "TWOTONE AT RELTOL 1E-3, 1E-5 (THE BENCH) AND 1E-6"
for reltol in 1e-3 1e-5 1e-6; do
  read -r folder seconds < <(tools/rerun_tt.sh twotone "reltol_$reltol" "s/^\.option reltol=1e-5/.option reltol=$reltol/")
  echo "reltol $reltol, $seconds of wall time:"
  SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -35 --slope-pin -41
  awk '/^Transient analysis time/ { run += 1; print "CPU of run " run " (" (run == 1 ? "-35" : "-41") " dBm) = " $NF " s" }' "$folder/run.log"
done

echo "TWOTONE AT -45 DBM, SLOPE RUN AT -41 DBM"
read -r folder seconds < <(tools/rerun_tt.sh twotone low_power 's/^\.param pin=-35/.param pin=-45/')
SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -45 --slope-pin -41

echo "SP WITHOUT THE WIRE LOADS OUTSIDE THE CORE"
read -r folder seconds < <(tools/rerun_tt.sh sp no_wire_loads 's/^\(XWIRE[A-Z]*\) /*\1 /I')
grep -E "^(s21_db|s11_band_db) = " "$folder/run.log"
exit $status
