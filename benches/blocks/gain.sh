#!/usr/bin/env bash
# loop-delay slope at both ends of every band: bash benches/blocks/gain.sh POINTS
# POINTS is the line bench's points.txt of the same corner; the runs use the same 50 ps step, so
# each slope is a 25 mV difference against the line bench's own end points
# BANDS limits the bands (default all eight)
# runs with the sign-off environment (SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST)
set -euo pipefail
points=$(realpath "${1:?points.txt of the line bench}")
. benches/lib.sh
cd "$run"
tran_step=50p
step=0.025

complement_columns() { local k; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(%sp%db) ' "$1" $k; done; }
end_delay() { awk -v b="$1" -v v="$2" '$1 == b && $2 + 0 == v + 0 { print $3; found = 1 } END { if (!found) exit 1 }' "$points" ||
  die "no band $1 at vctrl $2 in $points"; }

echo "# band vctrl_low slope_low_ns_per_v vctrl_high slope_high_ns_per_v"
for band in ${BANDS:-0 1 2 3 4 5 6 7}; do
  low=$(end_delay "$band" "$vctrl_min")
  high=$(end_delay "$band" "$vctrl_max")
  inner_low=$(one_launch "g_${band}_low" "$band" "$(calc "$vctrl_min + $step")" "$(calc "1.3 * $low / 1000")")
  inner_high=$(one_launch "g_${band}_high" "$band" "$(calc "$vctrl_max - $step")" "$(calc "$high / 1000")")
  echo "$band $vctrl_min $(calc "($inner_low - $low) / $step / 1000") $vctrl_max $(calc "($high - $inner_high) / $step / 1000")"
done
