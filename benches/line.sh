#!/usr/bin/env bash
# open-loop line bench: the whole IP with the pump off and vctrl forced, every band at both ends
# of the stated control range, fout = 10/(20 d + r) from the loop delay a -> b of one launch
set -euo pipefail
. benches/lib.sh
cd "$run"

# every band at both ends of the control range, the ends of the model's delay table
delay_table "0 1 2 3 4 5 6 7" "0 $((delay_points - 1))"
echo "# band fast_ps slow_ps" > bands.txt
echo "# band vctrl loop_delay_ps stage_ps r_ps" > points.txt
r_max=-1e9
for band in 0 1 2 3 4 5 6 7; do
  spans=""
  for k in 0 $((delay_points - 1)); do
    vc=$(delay_vctrl "$k")
    loop=$(table_delay "$band" "$k")
    stage=$(table_stage "$band" "$k")
    r=$(calc "$loop - 20 * $stage")
    echo "$band $vc $loop $stage $r" >> points.txt
    [ "$k" != 0 ] || r_max=$(calc "($r > $r_max) ? $r : $r_max")
    spans="$spans $loop"
  done
  echo "$band$spans" >> bands.txt
done
cat points.txt
"$meas" bands bands.txt

# stage delay of the fastest band at the fast end, and the worst reset path at the fast ends of
# the bands, where the high end of the output range lies; at a band's slow end the line's slow
# edges add to the ph9 converter's delay, which only lowers the band's lowest frequency
read -r _ _ loop0 stage0 r0 <<< "$(awk '$1 == 0 { print; exit }' points.txt)"
echo "d_fast_ps = $stage0"
echo "r_ps = $r_max"
echo "r_slow_ps = $(awk -v hi="$vctrl_max" '$2 == hi && (m == "" || $5 > m) { m = $5 } END { print m }' points.txt)"
echo "vctrl_min_v = $vctrl_min"
echo "vctrl_max_v = $vctrl_max"

# the harmonic runs need the flag's level only, which a 50 ps step gives
tran_step=50p

# harmonic flag with the line at half a period and at 0.75 of a period, at the band end whose
# loop delay is nearest the 80 MHz reference period, so the periods lie in the reference range
read -r hband hvc hstage <<< "$(awk '!/^#/ { e = $3 - 12500; if (e < 0) e = -e; if (best == "" || e < best) { best = e; line = $1 " " $2 " " $4 } } END { print line }' points.txt)"
for share in half:2 three_quarter:1.3333333; do
  label=${share%%:*}
  period=$(calc "10 * $hstage * ${share##*:} / 1000")
  open_loop "h_$label" "$hband" "$hvc" "$period" "$(calc "2 + 6 * $period + 2")"
  echo "harmonic_${label} = $("$meas" level "h_$label.txt" 'v(harmonic)' --vdd "$vdd" --at "$(calc "2 + 6 * $period + 1.5")e-9")"
done
