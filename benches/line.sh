#!/usr/bin/env bash
# open-loop line bench: the whole IP with the pump off and vctrl forced, every band at both ends
# of the stated control range, fout = 10/(20 d + r) from the loop delay a -> b of one launch
set -euo pipefail
. benches/lib.sh
cd "$run"

# one launch at a band and vctrl; prints the loop delay and the stage gap in ps
point() {
  local band=$1 vc=$2 period=$3 name=p_$1_$2_$3
  local delay
  open_loop "$name" "$band" "$vc" "$period" 3
  delay=$(launch_delay "$name" "$period")
  "$meas" phases "$name.txt" --vdd "$vdd" --from "$(calc "2 + $period - 0.5")e-9" --ph "$phase_list" > "$name.phases"
  echo "$delay $(figure stage_gap_ps "$name.phases")"
}

# a launch must clear the line before the next reference edge
measure() {
  local band=$1 vc=$2 period=$3 result
  while true; do
    result=$(point "$band" "$vc" "$period")
    set -- $band $vc $period $result
    if awk -v d="$4" -v t="$3" 'BEGIN { exit !(d < 0.8 * t * 1000) }'; then
      echo "$4 $5"; return
    fi
    period=$(calc "2.2 * $4 / 1000")
  done
}

echo "# band fast_ps slow_ps" > bands.txt
echo "# band vctrl loop_delay_ps stage_ps r_ps" > points.txt
period=20
r_max=-1e9
for band in 0 1 2 3 4 5 6 7; do
  spans=""
  for vc in "$vctrl_min" "$vctrl_max"; do
    result=$(measure $band "$vc" $period)
    read -r loop stage <<< "$result"
    r=$(calc "$loop - 20 * $stage")
    echo "$band $vc $loop $stage $r" >> points.txt
    r_max=$(calc "($r > $r_max) ? $r : $r_max")
    spans="$spans $loop"
    period=$(calc "(1.5 * $loop / 1000 > 20) ? 1.5 * $loop / 1000 : 20")
  done
  echo "$band$spans" >> bands.txt
done
cat points.txt
"$meas" bands bands.txt

# stage delay of the fastest band at the fast end, and the worst reset path
read -r _ _ loop0 stage0 r0 <<< "$(awk '$1 == 0 { print; exit }' points.txt)"
echo "d_fast_ps = $stage0"
echo "r_ps = $r_max"
echo "vctrl_min_v = $vctrl_min"
echo "vctrl_max_v = $vctrl_max"

# harmonic flag with the line at half a period and at 0.75 of a period, fastest band, fast end
for share in half:2 three_quarter:1.3333333; do
  label=${share%%:*}
  period=$(calc "10 * $stage0 * ${share##*:} / 1000")
  open_loop "h_$label" 0 "$vctrl_min" "$period" 7
  echo "harmonic_${label} = $("$meas" level "h_$label.txt" 'v(harmonic)' --vdd "$vdd" --at "$(calc "2 + 6.4 * $period")e-9")"
done
