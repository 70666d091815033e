#!/usr/bin/env bash
# whole transistor loop at 800 MHz (80 MHz reference): from the preset band, an idle detector and a
# line 200 ps short, settle, hold twice 16 cycles, then step the reference phase by 200 ps
set -euo pipefail
. benches/lib.sh
cd "$run"

period=12.5
target_ps=12500
preset=$(awk -v c="$corner" '$1 == c { print $2, $3 }' "$root/benches/loop_presets.txt")
read -r band settle <<< "$preset"
[ -n "${settle:-}" ] || die "no preset band and settling count for $corner in benches/loop_presets.txt"

# open-loop delay of one launch at a vctrl, with an optional forced bias
delay_at() { one_launch "$1" "$band" "$2" 12.5 "${3:-}"; }

# lock point by the secant method on the open-loop delay
v0=$vctrl_min; d0=$(delay_at ol_lo "$v0")
v1=$vctrl_max; d1=$(delay_at ol_hi "$v1")
awk -v a="$d0" -v b="$d1" -v t="$target_ps" 'BEGIN { exit !(a < t && t < b) }' ||
  die "band $band does not reach $target_ps ps over the control range ($d0 to $d1 ps)"
for step in 1 2 3 4 5 6; do
  v2=$(calc "$v1 + ($target_ps - $d1) * ($v1 - $v0) / ($d1 - $d0)")
  d2=$(delay_at ol_s$step "$v2")
  v0=$v1; d0=$d1; v1=$v2; d1=$d2
  awk -v d="$d2" -v t="$target_ps" 'BEGIN { exit !(d - t < 5 && t - d < 5) }' && break
done
vlock=$v1
slope=$(calc "($d1 - $d0) / ($v1 - $v0)")

# start 200 ps short, the case where an idle detector can pair the wrong edges
vstart=$(calc "$vlock - 200 / $slope")
dstart=$(delay_at ol_start "$vstart")
echo "vctrl_lock_v = $vlock"
echo "vctrl_start_v = $vstart"
echo "start_offset_ps = $(calc "$dstart - $target_ps")"
echo "kd_vctrl_ps_per_v = $(calc "$slope / 2")"

# delay sensitivity to each bias, for the ten phase stages (half the twenty passes of a launch)
# vbp follows vctrl, so it moves with the forced vctrl while vbn is forced at its own point
vbn=$("$meas" mean ol_s$step.txt 'v(vbn)' --from 0.5n --to 1.5n)
force() { echo "vfn vbn 0 $1"; }
dp_hi=$(delay_at ol_vbp_hi "$(calc "$vlock + 0.01")" "$(force "$vbn")")
dp_lo=$(delay_at ol_vbp_lo "$(calc "$vlock - 0.01")" "$(force "$vbn")")
dn_hi=$(delay_at ol_vbn_hi "$vlock" "$(force "$(calc "$vbn + 0.01")")")
dn_lo=$(delay_at ol_vbn_lo "$vlock" "$(force "$(calc "$vbn - 0.01")")")
kp=$(calc "($dp_hi - $dp_lo) / 0.02 / 2")
kn=$(calc "($dn_hi - $dn_lo) / 0.02 / 2")
echo "kd_vbp_ps_per_v = $kp"
echo "kd_vbn_ps_per_v = $kn"

# closed loop: reference as a list of edges, 200 ps later from cycle step_at on
hold=16
step_at=$((settle + 2 * hold))
cycles=$((step_at + 12))
ref_pwl() {
  awk -v n="$cycles" -v t="$period" -v at="$step_at" -v v="$vdd" 'BEGIN {
    printf "vref refsrc 0 pwl(0 0"
    for (k = 0; k < n; k++) {
      s = 2 + k * t + (k >= at ? 0.2 : 0)
      printf " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", s, s + 0.2, v, s + t / 2, v, s + t / 2 + 0.2
    }
    print ")"
  }'
}
{
  deck_start "closed loop at 800 MHz, band $band"
  top_instance "$period" 2 | grep -v '^vref '
  ref_pwl
  code en 1; code pump_en 1; code preset 0; code presethi 0
  launch_reset
  band_codes "$band"
  echo "vpfd_rst pfd_rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)"
  echo ".ic v(vctrl)=$vstart v(xtop.vs)=$vstart"
  cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
tran 25p $(calc "2 + $cycles * $period + 2")n
wrdata closed.txt v(xtop.a) v(xtop.p10b) v(ref) v(xtop.vbp) v(xtop.vbn) v(vctrl) v(xtop.vs)
+ v(harmonic) v(early) v(late) i(vdd) $(phase_columns xtop.xcore.) $(complement_columns xtop.xcore. xtop.)
.endc
.end
END
} > closed.sp
spice closed.sp

# figures over the second hold window, the first for comparison
t_step=$(calc "2 + $step_at * $period")
hold2="--from $(calc "$t_step - $hold * $period - 0.3")e-9 --to $(calc "$t_step - 0.3")e-9"
hold1="--from $(calc "$t_step - 2 * $hold * $period - 0.3")e-9 --to $(calc "$t_step - $hold * $period - 0.3")e-9"
lock_args=(closed.txt --a 'v(xtop.a)' --b 'v(xtop.p10b)' --vdd "$vdd" --hold $hold)
"$meas" lock "${lock_args[@]}" --to "$(calc "$t_step - 0.5 * $period")e-9" --out cycles.txt
"$meas" lock "${lock_args[@]}" --to "$(calc "$t_step - ($hold + 0.5) * $period")e-9" | sed 's/_ps =/_early_ps =/'
waves=(--wave "v(xtop.vbp):$kp" --wave "v(xtop.vbn):$kn")
"$meas" ripple closed.txt --ref 'v(ref)' --vdd "$vdd" "${waves[@]}" $hold2
"$meas" ripple closed.txt --ref 'v(ref)' --vdd "$vdd" "${waves[@]}" $hold1 | sed 's/_ps =/_early_ps =/'
"$meas" phases closed.txt --vdd "$vdd" --ph "$(as_list "$(phase_columns xtop.xcore.)")" \
  --phb "$(as_list "$(complement_columns xtop.xcore. xtop.)")" $hold2 | grep -E '^(seam_error|launch_gap|stage_gap)_ps'
"$meas" power closed.txt --vdd "$vdd" --current 'i(vdd)' --ref 'v(ref)' $hold2
echo "harmonic_hold = $("$meas" level closed.txt 'v(harmonic)' --vdd "$vdd" --at "$(calc "$t_step - 0.3")e-9")"

# per-cycle response to the phase step, for the comparison with the model
"$meas" lock closed.txt --a 'v(xtop.a)' --b 'v(xtop.p10b)' --vdd "$vdd" --hold 1 --out response.txt > /dev/null
awk -v t="$t_step" 'NR == 1 || $2 > t - 1' response.txt > step_response.txt
