#!/usr/bin/env bash
# gaps between the twenty converter edges of one open-loop launch near the 12.5 ns loop delay of
# the 800 MHz lock, and the delay gain there: bash benches/blocks/seam.sh BAND POINTS
# POINTS is the line bench's points.txt of the same corner, whose band ends start the search
# runs with the sign-off environment (SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST)
set -euo pipefail
band=${1:?band}
points=$(realpath "${2:?points.txt of the line bench}")
. benches/lib.sh
cd "$run"
target=12500
step=0.025

# the ph10 complement is read at its converter, ahead of its tap buffer
complement_columns() { local k; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(%sp%db) ' "$1" $k; done; }

# secant search on the logarithm of the loop delay, from the band's two ends
read -r v1 d1 <<< "$(awk -v b="$band" -v v="$vctrl_min" '$1 == b && $2 + 0 == v + 0 { print $2, $3 }' "$points")"
read -r v2 d2 <<< "$(awk -v b="$band" -v v="$vctrl_max" '$1 == b && $2 + 0 == v + 0 { print $2, $3 }' "$points")"
[ -n "${d1:-}" ] && [ -n "${d2:-}" ] || die "band $band ends missing in $points"
for attempt in 1 2 3 4; do
  vc=$(awk -v a="$v1" -v da="$d1" -v b="$v2" -v db="$d2" -v t="$target" \
    'BEGIN { printf "%.4f", a + (log(t) - log(da)) * (b - a) / (log(db) - log(da)) }')
  name=seam_${band}_$vc
  # gmin stepping at some operating points ends in an overflow of a poly resistor's expression,
  # which voids the run, so such a point is moved by 1 mV
  if ! loop=$(one_launch "$name" "$band" "$vc" "$(calc "$target / 1000")"); then
    vc=$(calc "$vc + 0.001")
    name=seam_${band}_$vc
    loop=$(one_launch "$name" "$band" "$vc" "$(calc "$target / 1000")")
  fi
  v1=$v2; d1=$d2; v2=$vc; d2=$loop
  awk -v d="$loop" -v t="$target" 'BEGIN { e = (d - t) / t; exit !(e < 0.02 && e > -0.02) }' && break
done
awk -v d="$loop" -v t="$target" 'BEGIN { e = (d - t) / t; exit !(e < 0.05 && e > -0.05) }' ||
  die "no vctrl within 5% of $target ps in band $band"
echo "vctrl_v = $vc"
echo "loop_delay_ps = $loop"

# rising converter outputs in launch order: ph1 to ph10, then the complements
: > "$name.edges"
for column in $(phase_columns xcore.) $(complement_columns xcore.) 'v(p10b)'; do
  edge=$("$meas" edges "$name.txt" "$column" --vdd "$vdd" --rise | head -1)
  [ -n "$edge" ] || die "no rising edge on $column"
  echo "$column $edge" >> "$name.edges"
done

# gap to the previous edge less the mean of the 18 stage gaps (the ph10 to ph1b gap is the clear)
awk '
  NR <= 20 { name[NR] = $1; t[NR] = $2 * 1e12 }
  NR == 21 { buffered = $2 * 1e12 }
  END {
    for (k = 2; k <= 20; k++) { gap[k] = t[k] - t[k - 1]; if (k != 11) { sum += gap[k]; n++ } }
    mean = sum / n
    printf "mean_stage_gap_ps = %.1f\n", mean
    for (k = 2; k <= 20; k++) printf "%s %s %.1f %+.1f\n", name[k - 1], name[k], gap[k], gap[k] - mean
    printf "detector_b_after_p10b_ps = %.1f\n", buffered - t[20]
  }' "$name.edges"

# delay gain at the lock point, from a second launch 25 mV higher
upper=$(one_launch "${name}_up" "$band" "$(calc "$vc + $step")" "$(calc "1.2 * $loop / 1000")")
"$meas" stages "${name}_up.txt" --vdd "$vdd" --from 0 --ph "$(as_list "$(phase_columns xcore.)")" \
  --phb "$(as_list "$(complement_columns xcore.)")" > "${name}_up.stages"
"$meas" stages "$name.txt" --vdd "$vdd" --from 0 --ph "$(as_list "$(phase_columns xcore.)")" \
  --phb "$(as_list "$(complement_columns xcore.)")" > "$name.stages"
stage=$(figure stage_gap_ps "$name.stages")
stage_up=$(figure stage_gap_ps "${name}_up.stages")
echo "loop_gain_ns_per_v = $(calc "($upper - $loop) / $step / 1000")"
echo "ten_stage_gain_ns_per_v = $(calc "10 * ($stage_up - $stage) / $step / 1000")"
