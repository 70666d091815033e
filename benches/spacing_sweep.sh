#!/usr/bin/env bash
# the spacing bench's cases outside CI, each mismatch sample at ss_125C_1v71: codes found at test
# applied in every other band that holds 800 MHz at the corner, the row at a 40 MHz reference,
# and codes found at the corner itself; every result, failures too, goes to the results file
# usage: bash benches/spacing_sweep.sh FOLDER, with SAMPLES (20), JOBS (4) and CASES (all)
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$(realpath -m "${1:?usage: spacing_sweep.sh FOLDER}")
corner=ss_125C_1v71
samples=${SAMPLES:-20}
jobs=${JOBS:-4}
mkdir -p "$out"
make -s build/bin/yanvel-meas build/bin/yanvel-model > /dev/null

cells=$(awk '/^cells = \[/,/\]/' signoff/yanvel.toml | tr -d '[],"' | sed 's/^cells = //' | tr -s ' \n' '\n' | grep -v '^$')
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain -- circuits benches)" ] || commit="$commit with changes"

# bands other than the row's that hold 800 MHz on the committed fit
row_band=$(build/bin/yanvel-model lockpoint "model/fits/$corner.fit" --fref-mhz 80 | awk '$1 == "band" { print $3 }')
other_bands=""
for band in 0 1 2 3 4 5 6 7; do
  [ "$band" = "$row_band" ] && continue
  build/bin/yanvel-model lockpoint "model/fits/$corner.fit" --fref-mhz 80 --band "$band" > /dev/null 2>&1 &&
    other_bands="$other_bands $band"
done
cases="fref40 codes_corner"
for band in $other_bands; do cases="$cases band$band"; done
# CASES picks some of these cases, in its own order
if [ -n "${CASES:-}" ]; then
  for case in $CASES; do
    [[ " $cases " == *" $case "* ]] || { echo "spacing_sweep.sh: no case $case among: $cases" >&2; exit 2; }
  done
  cases=$CASES
fi

one() {
  local case=$1 seed=$2 dir=$out/$1/sample_$2 status=0
  mkdir -p "$dir"
  MISMATCH=1 SEED=$seed tools/header "$corner" > "$dir/header.spice"
  tools/cells $cells > "$dir/cells.spice"
  (
    export SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice
    export SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_TEMP=125 SIGNOFF_SEED=$seed
    case $case in
      fref40) export SPACING_FREF_MHZ=40 ;;
      codes_corner) export SPACING_CODES=corner ;;
      band*) export SPACING_BAND=${case#band} ;;
    esac
    bash benches/spacing.sh > "$dir/figures.txt" 2> "$dir/error.txt"
  ) || status=$?
  if [ "$status" = 0 ]; then
    echo "$case $seed $(awk '$2 == "=" && $1 !~ /^#/ { printf "%s=%s ", $1, $3 }' "$dir/figures.txt")"
  else
    echo "$case $seed FAILED: $(tail -1 "$dir/error.txt")"
  fi >> "$out/results.txt"
}

echo "# spacing sweep on $commit at $corner, started $(date -u '+%Y-%m-%d %H:%M UTC'), cases: $cases" >> "$out/results.txt"
for case in $cases; do
  for seed in $(seq 1 "$samples"); do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do sleep 5; done
    one "$case" "$seed" &
  done
done
wait
echo "# ended $(date -u '+%H:%M UTC')" >> "$out/results.txt"
cat "$out/results.txt"
! grep -q FAILED "$out/results.txt"
