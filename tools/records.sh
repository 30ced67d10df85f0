#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/sarwi.toml
corners="tt ss_cold ss_hot ss_hot_bcs ff_cold"
runs=build/signoff/sarwi.sim

echo "OPERATING MARGINS, EXTRACTED NETS LESS SCHEMATIC VDSAT"
bash tools/margins.sh $config $corners

echo "SCHEMATIC (ONE NG=35 M1) AGAINST EXTRACTED (FINGER BY FINGER)"
for form in --schematic ""; do
  for bench in sp noise; do
    signoff sim $config $bench $form --samples 0 | grep "^$bench " | sed "s/^/${form:-extracted} /"
  done
done

echo "MISMATCH, 100 SAMPLES AT TT, EXTRACTED"
for bench in operating sp noise; do
  signoff sim $config $bench --corner tt --samples 100 > /dev/null
done
python3 tools/figures.py samples $runs.operating/spec/operating m1_ua supply_ua --count 100
python3 tools/figures.py samples $runs.sp/spec/sp s21_db s11_band_db --count 100
python3 tools/figures.py samples $runs.noise/spec/noise nf_db --count 100

echo "NOISE BUDGET, TT AND SS_HOT, SCHEMATIC"
signoff sim $config noise --schematic --samples 0 > /dev/null
for corner in tt ss_hot; do
  echo "$corner:"
  python3 bench/noise_budget.py $runs.noise/spec/noise/$corner/run.log
done

echo "BENCHES WITH THE OPERATING-POINT SEARCH DISABLED"
status=0
for bench in sp noise supply power tone operating; do
  read -r folder seconds < <(tools/rerun_tt.sh "$bench" no_op_search 's/^\.option seed=1.*/& noopiter gminsteps=0 srcsteps=0/')
  fallback=$(grep -c "Transient op finished" "$folder/run.log" || true)
  printed=$(grep -cE "^(s21_db|nf_db|rejection_db|power_mw|gain_db|m1_ua) = " "$folder/run.log" || true)
  echo "$bench: transient fallback used $fallback times, figures printed $printed"
  if [ "$fallback" -eq 0 ] || [ "$printed" -ne 0 ]; then status=1; fi
done

echo "TWOTONE AT TT, EXTRACTED: -35 DBM WITH THE SLOPE RUN AT -41 DBM"
signoff sim $config twotone --corner tt --samples 0 --at slope_run=1 > /dev/null
folder=$runs.twotone/spec/twotone/tt_slope_run_1.0
SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -35 --slope-pin -41
grep "^Transient analysis time\|trantime" "$folder/run.log" || true

echo "TWOTONE AT TT, EXTRACTED: -45 DBM WITH THE SLOPE RUN AT -41 DBM"
read -r folder seconds < <(tools/rerun_tt.sh twotone low_power 's/^\.param pin=-35/.param pin=-45/; s/^\.param slope_run=0/.param slope_run=1/')
SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -45 --slope-pin -41

echo "TWOTONE AT TT, SCHEMATIC, RELTOL 1E-3, 1E-5 (THE BENCH) AND 1E-6"
for reltol in 1e-3 1e-5 1e-6; do
  read -r folder seconds < <(tools/rerun_tt.sh twotone "reltol_$reltol" "s/^\.option reltol=1e-5/.option reltol=$reltol/; s/^\.param slope_run=0/.param slope_run=1/" --schematic)
  echo "reltol $reltol, $seconds of wall time:"
  SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -35 --slope-pin -41
done

echo "CPU OF ONE RUN OF EACH BENCH AT TT, EXTRACTED"
for bench in sp noise supply power tone twotone startup operating; do
  read -r folder seconds < <(tools/rerun_tt.sh "$bench" timing "")
  echo "$bench: $seconds"
done
exit $status
