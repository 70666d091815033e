#!/usr/bin/env bash
# stage spacing at the 800 MHz operating point, one mismatch sample a run
set -euo pipefail
. benches/lib.sh
cd "$run"

target_ps=12500
band=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
[ -n "$band" ] || die "no preset band for $corner in benches/loop_presets.txt"

# The first launch after a long rest is about 6% slower than the later ones, because every line
# node starts fully settled on its load, and the loop delay goes on settling for a few launches
# more. The fifth launch is measured: in ten launches without mismatch it was within 2 ps
# of the tenth in loop delay and within 1 ps in every stage gap, where the third was 16 ps and
# 2 ps away. The reference runs 100 ps slower than 80 MHz so that each launch's b comes before the
# next a and the measured cycle holds exactly its own twenty edges.
period=12.6
launches=5
stop=$(calc "2 + $launches * $period + 3")
measured_from=$(calc "2 + ($launches - 1) * $period")

# a 50 ps step moved no stage gap by more than 1 ps against 20 ps, at 0.6 of the run time
tran_step=50p

# converter outputs of the input stage and the ten phase stages, inside the clock core
columns=$(printf 'v(xcore.%s) ' a p1 p2 p3 p4 p5 p6 p7 p8 p9 p10)
complements=$(printf 'v(xcore.%s) ' ab p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b)

# the line bench's open-loop deck, run for five launches: the loop delay of the last, in ps
run_line() {
  local name=$1 vc=$2
  {
    deck_start "spacing, band $band, vctrl $vc"
    line_netlist b "$vc" "$period"
    echo ".option klu noopiter"
    code en 1; code pfd_rst 1
    launch_reset
    band_codes "$band"
    cat <<END
.control
set wr_singlescale
set wr_vecnames
tran $tran_step ${stop}n
wrdata $name.txt v(ref) v(vbp) v(vbn)
+ $columns $complements
.endc
.end
END
  } > "$name.sp"
  spice "$name.sp"

  # e is the last b less the next a, which is the loop delay less the reference period
  "$meas" lock "$name.txt" --a 'v(xcore.a)' --b 'v(xcore.p10b)' --vdd "$vdd" --hold 1 --out "$name.cycles" > /dev/null ||
    die "no launch pairs in $name.txt"
  awk -v t="$period" 'END { if (NR < 2) exit 1; printf "%.3f\n", 1000 * t + $3 }' "$name.cycles" ||
    die "no cycles in $name.cycles"
}

# The figure is taken at the lock point from two runs, each stage gap linearly in the loop delay
# between them. The first runs at the lock point of the committed fit of this corner. The fit's
# delays are single launches from an idle line, about 600 ps longer here than the fifth launch, and
# the running gain is about 15% above the fit's, so the second run, one step of 1.15 times the
# fit's gain from the first, lands within about 30 ps of the lock point. Over the 20 samples of
# the CI run of 894985b, which ran a third step of the secant, the mix of the first two runs was
# within 0.9 ps of the third run's figure at every sample. A second run more than 150 ps from the
# lock point takes further secant steps, and the mix is of the last two.
inverse() { calc "1e6 / $1"; }
near() { awk -v d="$1" -v t="$target_ps" 'BEGIN { exit !(d - t < 150 && t - d < 150) }'; }
target=$(inverse $target_ps)
make -s -C "$root" build/bin/yanvel-model > /dev/null || die "cannot build the model program"
"$root/build/bin/yanvel-model" lockpoint "$root/model/fits/$corner.fit" --fref-mhz 80 --band "$band" \
  > lockpoint.txt || die "no lock point in band $band of model/fits/$corner.fit"
v0=$(figure vctrl_lock_v lockpoint.txt)
kd=$(figure kd_s_per_v lockpoint.txt)
d0=$(run_line run0 "$v0")
v1=$(calc "$v0 + ($target_ps - $d0) * 1e-12 / (1.15 * $kd)")
d1=$(run_line run1 "$v1")
runs=2
while ! near "$d1"; do
  [ $runs -lt 5 ] || die "no run within 150 ps of the lock point after $runs runs (last $d1 ps at $v1 V)"
  v2=$(calc "$v1 + ($target - $(inverse "$d1")) * ($v1 - $v0) / ($(inverse "$d1") - $(inverse "$d0"))")
  awk -v v="$v2" -v lo="$vctrl_min" -v hi="$vctrl_max" 'BEGIN { exit !(lo <= v && v <= hi) }' ||
    die "band $band needs vctrl $v2 V for $target_ps ps, outside $vctrl_min to $vctrl_max V"
  d2=$(run_line run$runs "$v2")
  v0=$v1; d0=$d1; v1=$v2; d1=$d2
  runs=$((runs + 1))
done

# the input stage's converter leads the ten phases, so the twenty gaps of the measured cycle are
# the rising and the falling delay of each phase stage
"$meas" spacing run$((runs - 2)).txt run$((runs - 1)).txt --delay-a "$d0" --delay-b "$d1" \
  --target "$target_ps" --vdd "$vdd" --from "${measured_from}e-9" \
  --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" > spacing.txt
echo "error_ps = $(figure spacing_error_ps spacing.txt)"
echo "stage_ps = $(figure stage_gap_ps spacing.txt)"
echo "weight_last = $(figure weight_b spacing.txt)"
echo "vctrl_last_v = $v1"
echo "loop_delay_last_ps = $d1"
echo "runs = $runs"
