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

# MADE DECKS AT TT
# signoff empties a bench's run folder on every sim, and both forms share it, so each made
# deck is copied aside once and every rerun below starts from the copy.
made=build/rerun/made
rm -rf $made
keep() {
  local bench=$1 form=$2
  mkdir -p $made/$form/$bench/spec/$bench
  cp -r $runs.$bench/spice $made/$form/$bench/
  cp -r $runs.$bench/spec/$bench/tt $made/$form/$bench/spec/$bench/
}
for bench in sp noise supply power tone twotone startup operating; do
  signoff sim $config $bench --corner tt --samples 0 > /dev/null
  keep $bench extracted
done
signoff sim $config twotone --corner tt --samples 0 --schematic > /dev/null
keep twotone schematic

echo "BENCHES WITH THE OPERATING-POINT SEARCH DISABLED"
status=0
for bench in sp noise supply power tone operating; do
  rerun=$(python3 tools/rerun.py $made/extracted/$bench $bench build/rerun/no_op_search/$bench --may-fail \
    --edit '^\.option seed=1.*' '\g<0> noopiter gminsteps=0 srcsteps=0')
  read -r folder seconds <<< "$rerun"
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
rerun=$(python3 tools/rerun.py $made/extracted/twotone twotone build/rerun/low_power/twotone \
  --edit '^\.param pin=-35' '.param pin=-45' --edit '^\.param slope_run=0' '.param slope_run=1')
read -r folder seconds <<< "$rerun"
SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -45 --slope-pin -41

echo "TWOTONE AT TT, SCHEMATIC, RELTOL 1E-3, 1E-5 (THE BENCH) AND 1E-6"
for reltol in 1e-3 1e-5 1e-6; do
  rerun=$(python3 tools/rerun.py $made/schematic/twotone twotone build/rerun/reltol_$reltol/twotone \
    --edit '^\.option reltol=1e-5' ".option reltol=$reltol" --edit '^\.param slope_run=0' '.param slope_run=1')
  read -r folder seconds <<< "$rerun"
  echo "reltol $reltol, $seconds of wall time:"
  SIGNOFF_DIR=$folder python3 bench/twotone_post.py --pin -35 --slope-pin -41
done

echo "CPU OF ONE RUN OF EACH BENCH AT TT, EXTRACTED"
for bench in sp noise supply power tone twotone startup operating; do
  rerun=$(python3 tools/rerun.py $made/extracted/$bench $bench build/rerun/timing/$bench)
  read -r folder seconds <<< "$rerun"
  echo "$bench: $seconds"
done
exit $status
