#!/usr/bin/env bash
# each block's shortest bench at the crossings of the specification's ranges, outside CI
# usage: benches/crossings.sh run [OUT [BENCH...]]  simulate, $JOBS at a time (default 2), at $CROSSINGS
#        benches/crossings.sh judge [OUT]            hold the figures to the block budgets
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
action=${1:?usage: crossings.sh run|judge [OUT [BENCH...]]}
out=${2:-$root/build/crossings}
shift $(($# < 2 ? $# : 2))
chosen=" $* "

crossings=${CROSSINGS:-ss_m40C_1v89 ff_125C_1v71 ss_125C_1v71_rclow ff_m40C_1v89_rchigh}

# bench and the blocks it holds, longest first so that the pool drains evenly
benches="line:delay_cell,band_load
outpath:pulse_comb,clk_buf
vc_window:vc_window
ref_monitor:ref_monitor
lock_window:lock_window
replica:replica_bias
launcher:launcher
pfdcp:pfd,share_gen
ref_buf:ref_buf
loop_filter:loop_filter
phase_conv:phase_conv,edge_det
charge_pump:charge_pump
ugb:ugb"

# budgets: bench figure low high crossings(all, ss or ff)
# range_min and range_max are the control range that the line bench finds at the same crossing.
# The replica bench steps vctrl at 50 ns and sees start-up to its end. The lock window bench
# prints a window of -1 for a side that is never flagged.
budgets="ref_buf rise_delay_ps - 150 all
ref_buf fall_delay_ps - 150 all
ref_buf edges 6 6 all
ref_monitor trip_high_ns 60 150 all
ref_monitor trip_low_ns 60 150 all
ref_monitor lost_running_v - 0.855 all
launcher reset_path_ps - 200 all
launcher harmonic_lock - 0.5 all
launcher harmonic_slow 0.5 - all
line fout_high_mhz 800 - all
line fout_low_mhz - 400 all
line overlap_min_pct 10 - all
line d_fast_ns - 0.39 ss
line d_slow_ns 1.4 - ff
replica rep_error_mv -10 10 all
replica startup_ns 0 23 all
phase_conv rise_match_ps -10 10 all
phase_conv pulse_width_out_ps 150 250 all
phase_conv pulse_width_outb_ps 150 250 all
outpath pulse_width_min_ps 150 - all
outpath pulse_width_max_ps - 250 all
outpath clk_rise_ps - 100 all
outpath clk_fall_ps - 100 all
outpath duty_min_pct - - all
outpath duty_max_pct - - all
outpath period_error_ps - - all
pfdcp reset_up_ps 100 200 all
pfdcp reset_dn_ps 100 200 all
pfdcp share_width_ns 1 - all
pfdcp static_error_ps -80 80 all
charge_pump mismatch_pct -5 5 all
ugb offset_mv -5 5 all
loop_filter preset_low_v range_min - all
loop_filter preset_high_v - range_max all
loop_filter leak_na_at_0v4 - - all
loop_filter leak_na_at_1v2 - - all
vc_window low_threshold_v range_min - all
vc_window high_threshold_v - range_max all
vc_window low_ends 0.5 - all
vc_window high_ends 0.5 - all
lock_window zero_error_flag - 0 all
lock_window wrong_side_flag - 0 all
lock_window late_monotonic 1 - all
lock_window early_monotonic 1 - all
lock_window late_window_ps 0 - all
lock_window early_window_ps 0 - all"

simulate() {
  local bench=$1 corner=$2 folder=$out/$1/$2
  mkdir -p "$folder"
  SECONDS=0
  if "$root/tools/sim" "$corner" "$root/benches/blocks/${bench}_tb.sp" "$folder" > "$folder/figures.txt" 2> "$folder/error.txt"; then
    echo ok > "$folder/status"
  else
    echo failed > "$folder/status"
  fi
  echo $SECONDS > "$folder/seconds"
  echo "$bench $corner $(cat "$folder/status") $SECONDS s"
}

if [ "$action" = run ]; then
  for name in $chosen; do
    [[ $'\n'$benches$'\n' == *$'\n'$name:* ]] || { echo "crossings.sh: no bench $name" >&2; exit 2; }
  done
  export -f simulate
  export root out
  for entry in $benches; do
    [ "$chosen" = "  " ] || [[ $chosen == *" ${entry%%:*} "* ]] || continue
    for corner in $crossings; do
      echo "${entry%%:*} $corner"
    done
  done | xargs -P "${JOBS:-2}" -n 2 bash -c 'simulate "$0" "$1"'
  exit 0
fi
[ "$action" = judge ] || { echo "crossings.sh: unknown action $action" >&2; exit 2; }

# a printed figure of a run, or nothing
printed() { awk -v n="$2" '$1 == n && $2 == "=" { print $3; exit }' "$1/figures.txt"; }

# control range of a crossing: vctrl_min vctrl_max
range_of() {
  local folder=$out/line/$1
  [ -r "$folder/figures.txt" ] || return 0
  echo "$(printed "$folder" vctrl_min) $(printed "$folder" vctrl_max)"
}

# Figures made here from the printed ones. The line bench numbers its bands from the slowest,
# so its own fout and overlap figures are not used: the band ends are sorted by delay instead,
# with the bench's own 0.3 ns reset path. Pump, replica and buffer are held over the range.
value_of() {
  local bench=$1 figure=$2 corner=$3 folder=$out/$1/$3 lo hi
  read -r lo hi <<< "$(range_of "$corner")"
  case $bench:$figure in
    line:fout_high_mhz | line:fout_low_mhz | line:overlap_min_pct | line:d_fast_ns | line:d_slow_ns)
      awk -v want="$figure" '
        $1 ~ /^d_b[0-7]_(lo|hi)$/ && $2 == "=" { band = substr($1, 4, 1); d[band, substr($1, 6)] = $3 * 1e9; n++ }
        END {
          if (n != 16) exit 1
          for (b = 0; b < 8; b++) { fast[b] = d[b, "lo"]; slow[b] = d[b, "hi"]; order[b] = b }
          for (i = 0; i < 8; i++) for (j = i + 1; j < 8; j++)
            if (fast[order[j]] < fast[order[i]]) { t = order[i]; order[i] = order[j]; order[j] = t }
          high = 10e3 / (20 * fast[order[0]] + 0.3); low = 10e3 / (20 * slow[order[7]] + 0.3)
          worst = 1e9
          for (i = 0; i < 7; i++) {
            a = order[i]; b = order[i + 1]
            fa_hi = 10e3 / (20 * fast[a] + 0.3); fa_lo = 10e3 / (20 * slow[a] + 0.3)
            fb_hi = 10e3 / (20 * fast[b] + 0.3); fb_lo = 10e3 / (20 * slow[b] + 0.3)
            span = (fa_hi - fa_lo < fb_hi - fb_lo) ? fa_hi - fa_lo : fb_hi - fb_lo
            share = 100 * (fb_hi - fa_lo) / span
            if (share < worst) worst = share
          }
          if (want == "fout_high_mhz") print high
          if (want == "fout_low_mhz") print low
          if (want == "overlap_min_pct") print worst
          if (want == "d_fast_ns") print fast[order[0]]
          if (want == "d_slow_ns") print slow[order[7]]
        }' "$folder/figures.txt" ;;
    replica:rep_error_mv)
      [ -n "$hi" ] || return 0
      awk -v lo="$lo" -v hi="$hi" '$1 == "swing" && $3 >= lo - 1e-6 && $3 <= hi + 1e-6 {
          if (!n++ || ($5 < 0 ? -$5 : $5) > (w < 0 ? -w : w)) w = $5 } END { if (n) print w }' "$folder/run.log" ;;
    replica:startup_ns)
      # the names carry the control voltage with its dot, so they are read from the log
      awk '$1 ~ /^startup_ns_/ && $2 == "=" { if (!n++ || $3 > w) w = $3 } END { if (n == 3) print w }' "$folder/run.log" ;;
    phase_conv:rise_match_ps)
      awk '$2 == "=" { v[$1] = $3 } END { if (("out_rise_ps" in v) && ("outb_rise_ps" in v)) print v["out_rise_ps"] - v["outb_rise_ps"] }' \
        "$folder/figures.txt" ;;
    charge_pump:mismatch_pct)
      [ -n "$hi" ] || return 0
      awk -v lo="$lo" -v hi="$hi" '$1 == "at" && $2 >= lo - 1e-6 && $2 <= hi + 1e-6 {
          if (!n++ || ($9 < 0 ? -$9 : $9) > (w < 0 ? -w : w)) w = $9 }
        END { if (n) print w }' "$folder/run.log" ;;
    ugb:offset_mv)
      [ -n "$hi" ] || return 0
      awk -v lo="$lo" -v hi="$hi" '$1 ~ /^offset_mv_[0-9]v[0-9]$/ && $2 == "=" {
          v = substr($1, 11); sub("v", ".", v); v += 0
          if (v >= lo - 1e-6 && v <= hi + 1e-6 && (!n++ || ($3 < 0 ? -$3 : $3) > (w < 0 ? -w : w))) w = $3 }
        END { if (n) print w }' "$folder/figures.txt" ;;
    *) printed "$folder" "$figure" ;;
  esac
}

# bound of a budget at a crossing, or nothing for none
bound() {
  local range
  case $1 in
    -) ;;
    range_min) read -r range _ <<< "$(range_of "$2")"; echo "$range" ;;
    range_max) read -r _ range <<< "$(range_of "$2")"; echo "$range" ;;
    *) echo "$1" ;;
  esac
}

numeric() { [[ $1 =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; }

# one line a budget and crossing: bench figure crossing value low high verdict
failures=0
while read -r bench figure low high where; do
  for corner in $crossings; do
    [ "$where" = all ] || [ "${corner%%_*}" = "$where" ] || continue
    folder=$out/$bench/$corner
    status=$(cat "$folder/status" 2>/dev/null || echo "not run")
    value=""
    [ "$status" != ok ] || value=$(value_of "$bench" "$figure" "$corner" || true)
    lower=$(bound "$low" "$corner"); upper=$(bound "$high" "$corner")
    if [ "$status" != ok ]; then
      verdict="run $status"
    elif ! numeric "$value"; then
      verdict="no figure"
    elif { [ "$low" != - ] && ! numeric "$lower"; } || { [ "$high" != - ] && ! numeric "$upper"; }; then
      verdict="no range"
    elif [ "$low" = - ] && [ "$high" = - ]; then
      verdict="recorded"
    elif awk -v v="$value" -v lo="${lower:--1e300}" -v hi="${upper:-1e300}" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
      verdict="met"
    else
      verdict="missed"
    fi
    case $verdict in met | recorded) ;; *) failures=$((failures + 1)) ;; esac
    printf '%s %s %s %s %s %s %s\n' "$bench" "$figure" "$corner" "${value:-none}" "${lower:--}" "${upper:--}" "$verdict"
  done
done <<< "$budgets"

echo "crossings: $failures budgets missed or not judged"
[ "$failures" -eq 0 ]
