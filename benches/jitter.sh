#!/usr/bin/env bash
# random jitter at 800 MHz from this corner's own reduced fit and noise runs
set -euo pipefail
. benches/lib.sh
started=$(date +%s)
model_program=$root/build/bin/yanvel-model
build build/bin/yanvel-model > /dev/null || die "cannot build the model program"

# the preset band's lock point and loop gain, then the sources of the loop and the output path
bash benches/fit.sh loop > "$run/fit.log" 2>&1 || die "benches/fit.sh loop failed, see $run/fit.log"
fit=$run/fit.txt
[ -s "$fit" ] || die "no fit file $fit"
bash benches/noise.sh "$fit" > "$run/noise.log" 2>&1 || die "benches/noise.sh failed, see $run/noise.log"
grep -q '^noise ' "$fit" || die "benches/noise.sh wrote no noise records"

"$model_program" jitter "$fit" > "$run/jitter.txt" || die "the model gave no jitter, see $run/jitter.txt"
echo "# random jitter from 10 kHz to 40 MHz at 800 MHz: the fit's .noise densities of the devices,"
echo "# weighted by the impulse sensitivity from charge kicks in a transient, shaped by the sampled loop"
awk '$2 == "=" && ($1 ~ /^rj_800_/ || $1 == "band" || $1 == "vctrl_lock_v" || $1 == "beta")' "$run/jitter.txt"
awk '$1 ~ /^noise_(isf|out)_floor_ps$/ { print "# " $0 }' "$run/noise.log"
echo "# jitter bench took $(calc "($(date +%s) - $started) / 60") minutes"
