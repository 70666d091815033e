#!/usr/bin/env bash
# loop model at this corner from a fresh block fit; with the argument loop, the transistor loop from a
# reduced fit instead
set -euo pipefail
mode=${1:-model}
case $mode in
  model|loop) ;;
  *) echo "usage: bash benches/model.sh [loop]" >&2; exit 2 ;;
esac
. benches/lib.sh
model_started=$(date +%s)
model_program=$root/build/bin/yanvel-model
build build/bin/yanvel-model > /dev/null || die "cannot build the model program"
committed=$root/model/fits/$corner.fit

# The loop bench reads only the preset band's lock point and step response, so it takes the
# reduced fit, which benches/loop.sh runs beside its transistor runs, and the model's figures
# stay with the model bench.
if [ "$mode" = loop ]; then
  unset fit
  cd "$root"
  . benches/loop.sh
  exit 0
fi

# block fit of this corner
[ -r "$committed" ] || die "no committed fit for $corner ($committed)"
bash benches/fit.sh > "$run/fit.log" 2>&1 || die "benches/fit.sh failed, see $run/fit.log"
fit=$run/fit.txt
[ -s "$fit" ] || die "no fit file $fit"

# A missing lock leaves its figure out, so its row fails, and the bench still prints the rest.
complete=1
"$model_program" figures "$fit" > "$run/figures.txt" 2> "$run/figures.err" || complete=0
cat "$run/figures.err" >&2
echo "# model figures from the fit of this corner's block benches (transistors at $corner)"
missing=""
for name in lock_400_us lock_800_us cold_lock_us bw_ratio_max; do
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$run/figures.txt")
  if [ -n "$value" ]; then echo "$name = $value"; else missing="$missing $name"; fi
done
[ -z "$missing" ] || echo "# no figure for$missing: the model did not lock there, see figures.err"
awk '$1 == "bw_worst_band" { b = $3 } $1 == "bw_worst_vctrl_v" { v = $3 }
  $1 == "beta_min" { lo = $3 } $1 == "beta_max" { hi = $3 }
  END { printf "# widest loop bandwidth in band %s at vctrl %s V, beta from %s to %s\n", b, v, lo, hi }' "$run/figures.txt"

# change of the fresh fit against the committed one
"$model_program" compare "$fit" "$committed" > "$run/compare.txt" || die "cannot compare the fit with $committed"
echo "fit_change_pct = $(figure fit_change_pct "$run/compare.txt")"
echo "# model bench took $(calc "($(date +%s) - $model_started) / 60") minutes"
[ "$complete" = 1 ] || [ -n "$(awk '$2 == "=" { print; exit }' "$run/figures.txt")" ] ||
  die "the model gave no figure, see $run/figures.err"
