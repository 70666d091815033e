#!/usr/bin/env bash
# whole transistor loop with the control logic, started short of lock at the fitted lock point
set -euo pipefail
cd "${root:-$PWD}"
. benches/lib.sh
. benches/closed.sh
cd "$run"
started=$(date +%s)

model=$root/build/bin/yanvel-model
build build/bin/yanvel-model > /dev/null || die "cannot build the model program"

# LOOP_CASE selects a run outside sign-off: floor, square (the delay modulation checks) or 400
run_case=${LOOP_CASE:-signoff}
case $run_case in
  signoff|floor|square) fref_mhz=80 ;;
  400) fref_mhz=40 ;;
  *) die "unknown LOOP_CASE $run_case" ;;
esac
period=$(calc "1000 / $fref_mhz")
start_ps=50
settle_from_ps=100
residual_ps=1
hold_cycles=16
response_cycles=8
hold=$hold_cycles
response=$response_cycles
lock_count=$hold_cycles
step_ps=200

# Largest time steps of the closed runs and of the held runs beside them. At 20 ps, with the
# default trtol, each cycle took its own few steps across the edges of the reference buffer and
# of the launch path, and the detector error scattered by up to 12 ps from cycle to cycle in a
# loop that moved by under 2 ps over its hold (the note "Loop bench: hold error scattering from
# cycle to cycle at ss -40 C"). The settling run, on the longest path, and the full form's closed
# run and held run take 14 ps; the ten cycles on transistors, beside the settling run, and the
# held run that their figures are taken against take 10.
settling_step=14p
ten_step=10p
largest_step=$settling_step

# The start (lock point, gain, pump offset and settling count) comes from the committed fit of
# this corner, so that the transistor runs need not wait for the fresh fit, which the model bench
# holds to the committed one (fit_change) and which the step comparison below reads. Where the
# caller has not made a fresh fit, the reduced fit runs beside the transistor runs at a lower
# priority.
start_fit=$root/model/fits/$corner.fit
[ -s "$start_fit" ] || die "no committed fit $start_fit"
reduced_fit=0
run_reduced_fit() { (cd "$root" && nice -n 5 bash benches/fit.sh loop) > fit.out 2>&1; }
if [ -z "${fit:-}" ]; then
  background fit run_reduced_fit
  reduced_fit=1
  fit=$run/fit.txt
fi
# Every transistor run of this bench lies on its longest path (the steady runs before the closed
# run, the held run and the gain launches after its middle), so each waits ahead of the other
# benches' runs for a slot; the reduced fit above, a process of its own, waits with them.
slot_first=1

# band: the preset at 80 MHz, the fit's own choice at 40 MHz
if [ "$fref_mhz" = 80 ]; then
  band=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
  [ -n "$band" ] || die "no preset band for $corner in benches/loop_presets.txt"
  "$model" lockpoint "$start_fit" --fref-mhz "$fref_mhz" --band "$band" > start.txt || die "no lock point in band $band"
else
  "$model" lockpoint "$start_fit" --fref-mhz "$fref_mhz" > start.txt || die "no lock point at $fref_mhz MHz"
  band=$(figure band start.txt)
fi
vlock=$(figure vctrl_lock_v start.txt)
start_beta=$(figure beta start.txt)
kd=$(figure kd_s_per_v start.txt)

# Settling: the model's error falls by 1 - beta a cycle, from the start to the residual. The count
# starts from twice the aimed start, because the slow first launches of a line from rest put the
# loop up to 100 ps from lock at ss_m40C_1v71, and runs to 1 ps, so that the settling moves the
# error by under 1 ps over the hold.
settle=$(awk -v b="$start_beta" -v s="$settle_from_ps" -v r="$residual_ps" 'BEGIN {
  if (!(b > 0 && b < 2)) exit 1
  n = (b >= 1) ? 1 : log(s / r) / -log(1 - b); c = int(n); if (c < n) c++
  print (c < 6) ? 6 : c }') || die "loop gain beta $start_beta is out of range"
# the fit's pump offset, ps
pump_offset_ps() {
  awk '$1 == "pump_offset" { printf "%.6g", $2 * 1e12; found = 1 } END { exit !found }' "$1" ||
    die "no pump_offset in $1"
}
offset_ps=$(pump_offset_ps "$start_fit")
echo "band = $band"
echo "start_beta = $start_beta"
echo "settle_cycles = $settle"
echo "vctrl_lock_v = $vlock"

# The full closed run is kept wherever it takes at most 30 minutes in its slot at the corner's
# pace in CI (benches/loop_pace.txt); beyond that the two-run form serves in its place
# (doc/loop.md). LOOP_FORM names a form for a design run.
first=6
full_ns=$(calc "2 + ($first + $settle + $hold + $response - 1) * $period + 4")
pace=$(awk -v c="$corner" '$1 == c { print $2; found = 1 } END { exit !found }' "$root/benches/loop_pace.txt") ||
  die "no pace for $corner in benches/loop_pace.txt"
full_minutes=$(calc "$full_ns * $pace / 60")
form=${LOOP_FORM:-auto}
[ "$form" != auto ] || form=$(awk -v m="$full_minutes" 'BEGIN { print (m > 30) ? "two_run" : "full" }')
case $form in
  full) two_run=0 ;;
  two_run) two_run=1 ;;
  *) die "unknown LOOP_FORM $form" ;;
esac
echo "full_closed_estimate_minutes = $full_minutes"
echo "loop_two_run = $two_run"
echo "# loop form: $form"

# The fit's delays are single launches from an idle line, and a line that launches every cycle
# runs shorter (by about 190 ps at tt_25C_1v80 and 500 ps at ss_125C_1v71). Five launches at the
# reference rate with vctrl at the fitted lock point give the running delay of the third and
# fourth, and the fit's gain moves the start from there.
# running loop delay of launches of an open-loop run, ps: "k delay" for launches k from 0
# (the third and fourth unless named)
running_delays() {
  "$meas" edges "$1.txt" 'v(a)' --vdd "$vdd" > "$1_a.txt"
  "$meas" edges "$1.txt" 'v(p10b)' --vdd "$vdd" > "$1_b.txt"
  local k
  for k in ${2:-2 3}; do

    # b of the same launch, which is the first b more than half a period after its a
    awk -v k=$k -v h="$(calc "$period / 2")e-9" 'NR == FNR { a[FNR - 1] = $1; next }
      (k in a) && $1 > a[k] + h { printf "%d %.3f\n", k, ($1 - a[k]) * 1e12; found = 1; exit }
      END { exit !found }' "$1_a.txt" "$1_b.txt" || die "no running loop delay for launch $k in $1.txt"
  done
}
# usage: steady NAME VCTRL [EXTRA_LINES], five launches unless steady_launches is set
steady() { tran_step=20p open_loop "$1" "$band" "$2" "$period" "$(calc "2 + (${steady_launches:-5} - 1) * $period + 3")" "${3:-}"; }
# usage: running_delay NAME [K], the fourth launch unless K is given
running_delay() { running_delays "$1" "${2:-3}" | awk -v k="${2:-3}" '$1 == k { print $2 }'; }
steady steady "$vlock"
running_delays steady | awk '{ printf "running_delay_%d_ps = %s\n", $1, $2 }'
steady_ps=$(running_delay steady)
running_error=$(calc "$steady_ps - $period * 1000 - $offset_ps")
echo "fit_lock_error_ps = $running_error"
vstart=$(calc "$vlock - ($running_error + $start_ps) * 1e-12 / $kd")
echo "vctrl_start_v = $vstart"

# Reference edges are numbered from 0 at 2 ns. The logic is programmed on edges 0 to 2, lost
# from the reference monitor clears on edge 0, so the hold ends on edge 2 and manual mode
# starts on edge 3. The first launch is on edge 4. The bench keeps the detector in reset until
# 2 ns before edge 5, because the first launch from the idle line is slow (by 500 ps at
# ss_125C_1v71) and its compare would kick the filter, so the first compare is on edge 6.
# The closed run settles, holds and then takes the step: its hold is the compares on edges
# hold_at to hold_end - 1, and from edge hold_end on the reference comes step_ps later, so the
# compares on edges hold_end to step_last are the step response. Halfway through the hold the run
# writes the bias so far and goes on, and the held run starts from the mean of that half.
# usage: geometry SETTLE_CYCLES HOLD_CYCLES RESPONSE_CYCLES
geometry() {
  hold_at=$((first + $1))
  hold=$2
  response=$3
  hold_end=$((hold_at + hold))
  hold_mid=$((hold_at + hold / 2))
  step_at=$hold_end
  step_last=$((step_at + response - 1))
  t_end=$(edge_ns $hold_end)
  t_step=$(edge_ns $step_at)
  t_mid=$(edge_ns $hold_mid)
}
geometry "$settle" $hold_cycles $response_cycles

ph_args=(--ph "$(as_list "$phases")" --phb "$(as_list "$complements")")

# a run with vbp and vbn held by the bench and every control at its manual-mode level
# usage: held NAME EDGES VBP VBN_SOURCE
held() {
  {
    deck_start "line with its bias held, band $band"
    bias_top
    ip
    ref_pwl "$2"
    echo "vhold_p vbp 0 $3"
    echo "vhold_n vbn 0 $4"
    code en 1; code pump_en 1; code preset 0; code presethi 0
    launch_reset
    band_codes "$band"
    echo "vpfd_rst pfd_rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)"
    echo ".ic v(vctrl)=$vlock v(xtop.vs)=$vlock"
    # The operating point of this deck has twice put a phase converter's tail some 13 V under vss,
    # a solution of the kit's models that no part has, with p9 and ret high from the start and the
    # line stopped after one launch (the note "Phase converter: an operating point under vss"). Each
    # tail is held at its level with the line at rest at tt and let go when the transient starts;
    # it settles within a few nanoseconds, long before the window of the eighth launch.
    echo ".ic$(for k in $(seq 0 10); do printf ' v(xtop.xcore.xline.xc%d.tail)=0.12' "$k"; done)"
    cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(vbp) v(vbn) $phases $complements
tran 20p $(calc "$(edge_ns $(($2 - 1))) + 3")n 0 $largest_step
wrdata $1.txt v(ref) v(vbp) v(vbn) $phases $complements
.endc
.end
END
  } > "$1.sp"
  spice "$1.sp"
}

# the held runs' window: whole cycles of the line from the eighth launch, because the falling
# gaps of a line started from rest take six cycles to settle (by 6 ps a gap at ss_125C_1v71);
# eleven edges give three cycles for each edge's place, as in the recorded floor (doc/loop.md)
held_edges=11
held_window=(--held-from "$(calc "$(edge_ns 7) - 0.3")e-9")

# vbp and vbn of the replica with the line's stages on it, at a vctrl
replica_point() {
  {
    echo "replica bias at vctrl $1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo "vdd vdd 0 {vdd}"
    echo "vvc vctrl 0 $1"
    echo "xrep vdd 0 vdd vctrl vbp vbn replica_bias"
    for k in $(seq 0 11); do echo "xline$k vdd 0 vdd 0 o${k}p o${k}n vbp vbn delay_cell"; done
    echo ".control"
    echo "op"
    echo "echo \"replica_point \$&v(vbp) \$&v(vbn)\""
    echo ".endc"
    echo ".end"
  } > bias_point.sp
  spice bias_point.sp
  awk '$1 == "replica_point" { print $2, $3; found = 1 } END { exit !found }' bias_point.log ||
    die "no replica point in bias_point.log"
}

if [ "$run_case" = floor ] || [ "$run_case" = square ]; then
  read -r vbp0 vbn0 <<< "$(replica_point "$vlock")"
  echo "vbp_held_v = $vbp0"
  echo "vbn_held_v = $vbn0"
  held held_a $held_edges "$vbp0" "$vbn0"
fi

# numerical floor: two held runs of different length, one against the other
if [ "$run_case" = floor ]; then
  held held_b $((held_edges + 2)) "$vbp0" "$vbn0"
  "$meas" modulation held_b.txt held_a.txt --vdd "$vdd" "${ph_args[@]}" "${held_window[@]}" \
    --from "$(calc "$(edge_ns 7) - 0.3")e-9" | sed 's/^ripple_/floor_/'
  echo "loop_minutes = $(calc "($(date +%s) - $started) / 60")"
  exit 0
fi

# A square wave of amplitude $square_mv on vbn at the reference rate, high over the rising
# edges of p1 to p10 and low over the falling ones, against the line held at vbn0. Its expected
# modulation comes from the per-gap shifts of two held runs at vbn0 plus and minus the amplitude.
if [ "$run_case" = square ]; then
  square_mv=1
  t_p1=$("$meas" edges held_a.txt 'v(xtop.xcore.p1)' --vdd "$vdd" | sed -n 9p)
  t_p10=$("$meas" edges held_a.txt 'v(xtop.xcore.p10)' --vdd "$vdd" | sed -n 9p)
  [ -n "$t_p10" ] || die "square: fewer than three launches in held_a.txt"
  gap=$(calc "($t_p10 - $t_p1) / 9")
  up=$(calc "($t_p1 - $gap / 2) * 1e9 - $(edge_ns 8)")
  down=$(calc "($t_p10 + $gap / 2) * 1e9 - $(edge_ns 8)")
  high=$(calc "$vbn0 + $square_mv / 1000")
  low=$(calc "$vbn0 - $square_mv / 1000")
  wave=$(awk -v n="$held_edges" -v t="$period" -v u="$up" -v d="$down" -v h="$high" -v l="$low" 'BEGIN {
    printf "pwl(0 %s", l
    for (k = 0; k < n; k++) {
      e = 2 + k * t
      printf " %.4fn %s %.4fn %s %.4fn %s %.4fn %s", e + u - 0.05, l, e + u + 0.05, h, e + d - 0.05, h, e + d + 0.05, l
    }
    print ")"
  }')
  held held_high $held_edges "$vbp0" "$high"
  held held_low $held_edges "$vbp0" "$low"
  held held_square $held_edges "$vbp0" "$wave"
  window=(--from "$(calc "$(edge_ns 7) - 0.3")e-9")
  "$meas" modulation held_square.txt held_a.txt --vdd "$vdd" "${ph_args[@]}" "${held_window[@]}" "${window[@]}" > square.txt
  measured=$(figure ripple_pp_ps square.txt)

  # each edge's mean place after p1 rising, in line order, over the cycles from the second launch
  places() {
    local column
    for column in $phases $complements; do
      "$meas" edges "$1.txt" "$column" --vdd "$vdd" | tr '\n' ' '
      echo
    done | awk -v from="$(calc "$(edge_ns 7) - 0.3")e-9" '
      { line[NR] = $0 }
      END {
        count = split(line[1], p1, " ")
        for (c = 1; c < count; c++) {
          if (p1[c] < from) continue
          for (j = 1; j <= 20; j++) {
            m = split(line[j], e, " "); found = 0
            for (i = 1; i <= m; i++) if (e[i] >= p1[c] && e[i] < p1[c + 1]) { sum[j] += e[i] - p1[c]; found = 1; break }
            if (!found) exit 1
          }
          cycles++
        }
        if (!cycles) exit 1
        for (j = 1; j <= 20; j++) printf "%.6g ", sum[j] / cycles * 1e12
        print ""
      }' || die "square: no whole line cycle in $1.txt"
  }

  # nine gaps at the high level, the gap across the fall at the mean of both, nine at the low level
  expected=$( { places held_a; places held_high; places held_low; } | awk '
    { for (j = 1; j <= 20; j++) p[NR, j - 1] = $j }
    END {
      for (j = 1; j <= 9; j++) x[j] = p[2, j] - p[1, j]
      x[10] = x[9] + ((p[2, 10] - p[2, 9]) + (p[3, 10] - p[3, 9])) / 2 - (p[1, 10] - p[1, 9])
      for (j = 11; j <= 19; j++) x[j] = x[10] + (p[3, j] - p[3, 10]) - (p[1, j] - p[1, 10])
      s = x[19] / 19; lo = 0; hi = 0
      for (j = 0; j <= 19; j++) { d = x[j] - j * s; if (d < lo) lo = d; if (d > hi) hi = d }
      printf "%.4f", hi - lo }')
  echo "square_mv = $square_mv"
  echo "square_expected_ps = $expected"
  echo "square_measured_ps = $measured"
  error=$(calc "100 * ($measured - $expected) / $expected")
  echo "square_error_pct = $error"
  echo "loop_minutes = $(calc "($(date +%s) - $started) / 60")"
  awk -v e="$error" 'BEGIN { exit !(e <= 20 && e >= -20) }' || die "square wave read $error % from its expected modulation"
  exit 0
fi

# closed loop with the logic

# The logic drives the band (by force, at the preset band) and launch_rst, and reads early,
# late, low, high, harmonic and lost; its lock output is the lock flag. The bench holds en and
# pump_en high, the filter's preset inputs low and pfd_rst as above, and only checks the
# logic's own levels of these. The logic presets in reset, the replica takes about 7 ns to bring vbn up from en and
# kicks vctrl by about 4 mV as it starts, and the pump raises vs by about 14 mV as it is
# enabled (both at tt_25C_1v80), so any of them would spoil the start error of the run.
compile_logic

closed_vectors="v(ref) v(clk_out) v(xtop.a) v(xtop.b) v(vbp) v(vbn) v(vctrl) v(xtop.vs) v(harmonic) v(early) v(late)
+ v(lock) v(cal_fail) v(logic_en) v(logic_pump_en) v(logic_preset) v(logic_presethi) v(logic_pfd_rst) v(launch_rst) i(vdd) $phases $complements"
# With bench_line set the bench also drives the band and launch_rst, so that the line runs from
# edge 0, and the logic's own levels of them are saved to be checked.
bench_line_vectors="v(logic_b0) v(logic_b1) v(logic_b2) v(logic_launch_rst)"
# usage: closed_deck NAME EDGES STOP_NS STEP_EDGE [MID_NS], where the run writes vbp and vbn up
# to MID_NS to NAME_mid.txt (by a rename, so that a reader never sees it half written) and goes
# on; the lines of $closed_extra go into the deck
closed_deck() {
  local vectors driven="b2 b1 b0" launch=launch_rst
  vectors=$(echo "$closed_vectors" | tr -d '+' | tr '\n' ' ')
  if [ -n "${bench_line:-}" ]; then
    vectors="$vectors $bench_line_vectors"
    driven="logic_b2 logic_b1 logic_b0"
    launch=logic_launch_rst
  fi
  deck_start "closed loop at $((10 * fref_mhz)) MHz with the control logic, band $band"
  echo ".include $root/benches/cosim/yanvel_ctrl.spice"
  [ -z "${closed_extra:-}" ] || echo "$closed_extra"
  bias_top
  ip
  ref_pwl "$2" "$4"
  code en 1; code pump_en 1; code preset 0; code presethi 0
  echo "vpfd_rst pfd_rst 0 pwl(0 {vdd} $(calc "$(edge_ns 5) - 2")n {vdd} $(calc "$(edge_ns 5) - 1.9")n 0)"
  logic_instance $driven logic_en logic_pump_en logic_preset logic_presethi logic_pfd_rst $launch

  # bench register writes, one an edge from edge 0: band_override, ctrl (run, force, manual) and
  # lock_count, so that lock can be declared within the hold
  registers 2:"$band" 0:7 3:"$lock_count"
  if [ -n "${bench_line:-}" ]; then
    band_codes "$band"
    launch_reset
  fi

  # the bridges give no level before the logic's first event, so the operating point takes the
  # launcher and detector in reset, as the logic's reset holds them from 0.5 ns
  echo ".ic v(vctrl)=$vstart v(xtop.vs)=$vstart v($launch)=$vdd v(pfd_rst)=$vdd"
  closed_control "$vectors"
  if [ -n "${5:-}" ]; then
    cat <<END
stop when time > ${5}n
tran 20p ${3}n 0 $largest_step
wrdata $1_mid_part.txt v(vbp) v(vbn)
shell mv -f $1_mid_part.txt $1_mid.txt
delete all
resume
END
  else
    echo "tran 20p ${3}n 0 $largest_step"
  fi
  closed_end "$1" "$vectors"
}

# used by both forms

# a closed run in the background; it returns once the run has written its mid-run bias, or at
# once where it writes none (MID_NS empty)
# usage: start_closed NAME EDGES STOP_NS STEP_EDGE MID_NS
start_closed() {
  closed_deck "$@" > "$1.sp"
  spice --first "$1.sp" &
  closed_job=$!
  [ -n "$5" ] || return 0
  until [ -s "$1_mid.txt" ]; do
    if ! kill -0 "$closed_job" 2> /dev/null; then
      wait "$closed_job" || die "the closed run $1 failed, see $1.log"
      die "the closed run $1 ended without writing $1_mid.txt"
    fi
    sleep 5
  done
}

# loop-delay gains of vbp and vbn for the bound, half of the twenty passes of a launch, ps/V, from
# single launches with the bias forced 10 mV either side of a point; usage: bias_gains NAME VBP VBN
delay_at() { one_launch "$1" "$band" "$vlock" "$period" "${launch_lines:-}
vfp vbp 0 $2
vfn vbn 0 $3"; }
bias_gains() {
  local p_hi p_lo n_hi n_lo
  p_hi=$(delay_at "$1_p_hi" "$(calc "$2 + 0.01")" "$3")
  p_lo=$(delay_at "$1_p_lo" "$(calc "$2 - 0.01")" "$3")
  n_hi=$(delay_at "$1_n_hi" "$2" "$(calc "$3 + 0.01")")
  n_lo=$(delay_at "$1_n_lo" "$2" "$(calc "$3 - 0.01")")
  echo "$(calc "($p_hi - $p_lo) / 0.02 / 2") $(calc "($n_hi - $n_lo) / 0.02 / 2")"
}

# the logic's levels in manual mode at the end of a run's hold, and the launcher's release
logic_checks() {
  local at launch='v(launch_rst)' bit
  at=$(calc "$t_end - 0.3")e-9
  if [ -n "${bench_line:-}" ]; then
    launch='v(logic_launch_rst)'
    for bit in 0 1 2; do
      [ "$(level_at "$1" "v(logic_b$bit)" "$at")" = $((band >> bit & 1)) ] || die "$1: the logic's band differs from band $band"
    done
  fi
  [ "$(level_at "$1" "$launch" "$(calc "$(edge_ns 3) + 1")e-9")" = 0 ] || die "$1: the logic did not release the launcher on edge 3"
  [ "$(level_at "$1" "$launch" "$(calc "$(edge_ns 2) + 1")e-9")" = 1 ] || die "$1: the logic released the launcher before edge 3"
  [ "$(level_at "$1" 'v(logic_en)' "$at")" = 1 ] || die "$1: the logic does not enable the bias in manual mode"
  [ "$(level_at "$1" 'v(logic_pump_en)' "$at")" = 1 ] || die "$1: the logic does not enable the pump in manual mode"
  [ "$(level_at "$1" 'v(logic_pfd_rst)' "$at")" = 0 ] || die "$1: the logic holds the detector in reset in manual mode"
  [ "$(level_at "$1" 'v(logic_preset)' "$at")" = 0 ] || die "$1: the logic asks for a preset in manual mode"
  [ "$(level_at "$1" 'v(logic_presethi)' "$at")" = 0 ] || die "$1: the logic asks for a preset in manual mode"
  [ "$(level_at "$1" 'v(cal_fail)' "$at")" = 0 ] || die "$1: the logic reports a calibration failure"
}

# lock over a run's hold and its start as the first compare; usage: lock_figures FILE CYCLES_FILE
lock_figures() {
  local first_b mean
  "$meas" lock "$1" --a 'v(xtop.a)' --b 'v(xtop.b)' --vdd "$vdd" --hold $hold \
    --to "$(calc "$t_end - 0.5 * $period")e-9" --out "$2"

  mean=$(hold_mean "$2")

  # the first launch's b, which the detector does not see, follows edge 5 where the logic
  # releases the launcher
  if [ -z "${bench_line:-}" ]; then
    first_b=$(awk 'NR == 2 { print $2 }' "$2")
    awk -v b="$first_b" -v lo="$(edge_ns $((first - 1)))" -v hi="$(edge_ns $first)" 'BEGIN { exit !(b > lo && b < hi) }' ||
      die "$1: the first launch's b is at $first_b ns, not after edge $((first - 1))"
    echo "first_launch_error_ps = $(awk 'NR == 2 { print $3 }' "$2")"
    echo "start_error_ps = $(awk 'NR == 3 { print $3 }' "$2")"
    echo "start_offset_ps = $(awk -v m="$mean" 'NR == 3 { printf "%.3f", $3 - m }' "$2")"
  fi
  echo "lock_mean_ps = $mean"
  echo "lock_flag = $(level_at "$1" 'v(lock)' "$(calc "$t_end - 0.3")e-9")"
  echo "harmonic_hold = $(level_at "$1" 'v(harmonic)' "$(calc "$t_end - 0.3")e-9")"
}
hold_mean() { awk -v n=$hold 'NR > 1 { e[NR] = $3; last = NR } END { for (i = last - n + 1; i <= last; i++) s += e[i]; printf "%.4f", s / n }' "$1"; }

# Figures of the line in lock, over the hold of FILE: phases, power, and the delay modulation
# against the held run at vbp0 and vbn0, with the means over the whole hold and the held
# values' offset from them printed beside it; kp and kn are the gains for the bound.
hold_figures() {
  local window vbp_mean vbn_mean
  window=(--from "$(calc "$(edge_ns $hold_at) - 0.3")e-9" --to "$(calc "$t_end - 0.3")e-9")
  "$meas" phases "$1" --vdd "$vdd" "${ph_args[@]}" "${window[@]}" | grep -E '^(seam_error|launch_gap|stage_gap)_ps'
  "$meas" power "$1" --vdd "$vdd" --current 'i(vdd)' --ref 'v(ref)' "${window[@]}"
  vbp_mean=$("$meas" mean "$1" 'v(vbp)' "${window[@]}")
  vbn_mean=$("$meas" mean "$1" 'v(vbn)' "${window[@]}")
  echo "vbp_mean_v = $vbp_mean"
  echo "vbn_mean_v = $vbn_mean"
  echo "held_vbp_offset_uv = $(calc "1e6 * ($vbp0 - $vbp_mean)")"
  echo "held_vbn_offset_uv = $(calc "1e6 * ($vbn0 - $vbn_mean)")"
  "$meas" ripple "$1" --ref 'v(ref)' --vdd "$vdd" --wave "v(vbp):$kp" --wave "v(vbn):$kn" "${window[@]}" |
    sed 's/^ripple_pp_ps/bias_ripple_bound_ps/'
  finished held || die "the held run failed, see held.log"
  "$meas" modulation "$1" held.txt --vdd "$vdd" "${ph_args[@]}" "${window[@]}" "${held_window[@]}"
}

# the held run from a closed run's bias between two times (ns), beside the rest of that run
start_held() {
  vbp0=$("$meas" mean "$1" 'v(vbp)' --from "$(calc "$2 - 0.3")e-9" --to "$(calc "$3 - 0.3")e-9")
  vbn0=$("$meas" mean "$1" 'v(vbn)' --from "$(calc "$2 - 0.3")e-9" --to "$(calc "$3 - 0.3")e-9")
  echo "vbp_held_v = $vbp0"
  echo "vbn_held_v = $vbn0"
  background held held held $held_edges "$vbp0" "$vbn0"
}

# Reference phase step against the model of the fresh fit, each as its change from its own lock
# error: the transistors' from the mean over the hold of FILE (LOCK_MEAN), which the step follows.
# The step's deviations go to step_transistors.txt.
step_figures() {
  if [ "$reduced_fit" = 1 ]; then
    finished fit || die "benches/fit.sh loop failed, see $run/fit.out"
    echo "# reduced fit of the preset band took $(figure fit_minutes fit.out) minutes, beside the transistor runs"
  fi
  [ -s "$fit" ] || die "no fit file $fit"
  "$model" lockpoint "$fit" --fref-mhz "$fref_mhz" --band "$band" > lockpoint.txt || die "no lock point in band $band of $fit"
  echo "beta = $(figure beta lockpoint.txt)"
  model_offset_ps=$(pump_offset_ps "$fit")
  "$meas" lock "$1" --a 'v(xtop.a)' --b 'v(xtop.b)' --vdd "$vdd" --hold 1 --out response.txt > /dev/null
  awk -v t="$(calc "$t_step - 0.5 * $period")" 'NR > 1 && $2 > t { print $3 }' response.txt | head -n $response > step_transistors.txt
  [ "$(wc -l < step_transistors.txt)" = "$response" ] || die "fewer than $response compares after the step"
  "$model" step "$fit" --fref-mhz "$fref_mhz" --band "$band" --step-ps "$step_ps" --cycles $response > step_model.txt
  [ "$(wc -l < step_model.txt)" = "$response" ] || die "the model gave no step response"
  paste step_transistors.txt step_model.txt | awk -v m="$2" -v o="$model_offset_ps" -v s="$step_ps" '
    BEGIN { print "cycle transistors_ps model_ps" }
    { t = $1 - m; d = $3 - o; printf "%d %.3f %.3f\n", $2, t, d; x = t - d; if (x < 0) x = -x; if (x > w) w = x }
    END { printf "model_error_pct = %.4f\n", 100 * w / s > "/dev/stderr" }' > step_compare.txt 2> model_error.txt
  cat model_error.txt
}

if [ "$form" = full ]; then

  # One run settles, holds and takes the step. Halfway through the hold it writes the bias so
  # far, and the held run and the gain launches start from the mean of that half of the hold
  # while the run goes on, so that a corner's critical path is the one closed run (doc/loop.md).
  closed_stop=$(calc "$(edge_ns $step_last) + 4")
  start_closed closed $((step_last + 1)) "$closed_stop" $step_at "$t_mid"
  echo "mid_hold_minutes = $(calc "($(date +%s) - $started) / 60")"
  start_held closed_mid.txt "$(edge_ns $hold_at)" "$t_mid"
  read -r kp kn <<< "$(bias_gains gain "$vbp0" "$vbn0")"
  echo "kd_vbp_ps_per_v = $kp"
  echo "kd_vbn_ps_per_v = $kn"
  wait "$closed_job" || die "the closed run failed, see closed.log"
  echo "closed_minutes = $(calc "($(date +%s) - $started) / 60")"
  echo "closed_pace_s_per_ns = $(pace_of closed "$closed_stop")"
  logic_checks closed.txt
  lock_figures closed.txt cycles.txt
  hold_figures closed.txt
  step_figures closed.txt "$(hold_mean cycles.txt)"
  echo "loop_minutes = $(calc "($(date +%s) - $started) / 60")"
  exit 0
fi

# Two runs. The settling run has the behavioural line of benches/behavioural/line.spice, fitted
# below to the transistor line at the lock point, and gives the lock figures. The ten reference
# cycles on transistors start in lock, hold for four compares and take the step in the fifth,
# and give the figures of the line in lock and the step response. The two run side by side.

# the ten cycles start in lock: the running delay of a second steady run at the lock point's
# estimate, and the gain between the two steady runs, give the start
ten_hold=4
ten_response=6
vten=$(calc "$vlock - $running_error * 1e-12 / $kd")
{
  steady_launches=8 steady steady_lock "$vten"
  ten_ps=$(running_delay steady_lock 6)
  ten_error=$(calc "$ten_ps - $period * 1000 - $offset_ps")
  kd_running=$(calc "($(running_delay steady_lock) - $steady_ps) * 1e-12 / ($vten - $vlock)")
  if ! awk -v k="$kd_running" -v f="$kd" 'BEGIN { exit !(k > 0.5 * f && k < 2 * f) }'; then
    echo "# the running gain of $(calc "$kd_running * 1e9") ns/V is outside half to twice the fit's, which the start takes instead"
    kd_running=$kd
  fi
  vten=$(calc "$vten - $ten_error * 1e-12 / $kd_running")
  echo "ten_running_error_ps = $ten_error"
  echo "ten_kd_running_ns_per_v = $(calc "$kd_running * 1e9")"
  echo "ten_vctrl_start_v = $vten"
  geometry 0 $ten_hold $ten_response
  ten_stop=$(calc "$(edge_ns $step_last) + 4")
  echo "ten_stop_ns = $ten_stop"
  bench_line=1 vstart=$vten largest_step=$ten_step start_closed ten $((step_last + 1)) "$ten_stop" $step_at "$t_end"
  wait "$closed_job" || die "the ten-cycle run failed, see ten.log"
} > ten.out 2> ten.err &
ten_job=$!

# transistor gains of the bias at the replica's point for the lock point
read -r vbp_fit vbn_fit <<< "$(replica_point "$vlock")"
echo "line_vbp0_v = $vbp_fit"
echo "line_vbn0_v = $vbn_fit"
gain_launches() { bias_gains gain "$vbp_fit" "$vbn_fit" > gains.txt; }
background gains gain_launches

# The behavioural line at the transistor line's stage gap with no gain of its own gives the
# running delay and the bias gains of the blocks that stay transistors, from which its first
# stage's offset and its stage gains are set; both enter the loop delay linearly, the offset
# twice and the stage gains through nineteen stages.
behavioural_core() {
  awk '/^\.subckt clock_core / { on = 1; sub(/clock_core/, "clock_core_behavioural") }
    on && /^\.ends clock_core/ { print ".ends clock_core_behavioural"; on = 0; found = 1; next }
    on { if ($NF == "delay_line") $NF = "delay_line_behavioural"; print }
    END { exit !found }' "$root/circuits/yanvel.spice" || die "no clock_core in circuits/yanvel.spice"
}
behavioural_core > core_behavioural.spice
# usage: line_lines STAGE_PS OFFSET_PS KP_PS_PER_V KN_PS_PER_V
line_lines() {
  echo ".include $root/benches/behavioural/line.spice"
  echo ".include $run/core_behavioural.spice"
  echo ".param line_stage_ps=$1 line_offset_ps=$2 line_kp_ps=$3 line_kn_ps=$4 line_vbp0=$vbp_fit line_vbn0=$vbn_fit"
}
# the stage gap of the fourth launch, from p1 to p10 rising
rising_at() { "$meas" edges steady.txt "$1" --vdd "$vdd" | sed -n 4p; }
p1_at=$(rising_at 'v(xcore.p1)')
p10_at=$(rising_at 'v(xcore.p10)')
[ -n "$p1_at" ] && [ -n "$p10_at" ] || die "fewer than four launches in steady.txt"
stage_ps=$(calc "($p10_at - $p1_at) / 9 * 1e12")
echo "line_stage_ps = $stage_ps"
guess=$(line_lines "$stage_ps" 0 0 0)
line_core=clock_core_behavioural steady steady_guess "$vlock" "$guess"
guess_ps=$(running_delay steady_guess)
read -r kp_rest kn_rest <<< "$(line_core=clock_core_behavioural launch_lines=$guess bias_gains guess "$vbp_fit" "$vbn_fit")"
[ -n "${kn_rest:-}" ] || die "the bias gain launches of the behavioural line failed"
finished gains || die "the bias gain launches failed"
read -r kp kn < gains.txt
[ -n "${kn:-}" ] || die "no bias gains in gains.txt"
echo "kd_vbp_ps_per_v = $kp"
echo "kd_vbn_ps_per_v = $kn"
line_offset=$(calc "($steady_ps - $guess_ps) / 2")
line_kp=$(calc "2 * ($kp - $kp_rest) / 19")
line_kn=$(calc "2 * ($kn - $kn_rest) / 19")
fitted=$(line_lines "$stage_ps" "$line_offset" "$line_kp" "$line_kn")

# An exponential stage keeps a little of the cycle before, more as its offset grows (9 ps of the
# loop delay at ss_m40C_1v71), so one more steady run corrects the offset.
line_core=clock_core_behavioural steady steady_offset "$vlock" "$fitted"
line_offset=$(calc "$line_offset + ($steady_ps - $(running_delay steady_offset)) / 2")
echo "line_offset_ps = $line_offset"
echo "line_kp_ps_per_v = $line_kp"
echo "line_kn_ps_per_v = $line_kn"
fitted=$(line_lines "$stage_ps" "$line_offset" "$line_kp" "$line_kn")

# settling run: the start, the settling and the hold, with no step and no mid-run write
geometry "$settle" $hold_cycles 0
settling_stop=$t_end
core_cell=clock_core_behavioural closed_extra=$fitted start_closed settling $hold_end "$settling_stop" "" ""
settling_job=$closed_job

# the fitted line against the transistors, beside the settling run: the running delay at the
# lock point and the loop-delay gain of vctrl from single launches 10 mV either side
{
  line_core=clock_core_behavioural steady steady_fitted "$vlock" "$fitted"
  echo "line_running_delay_ps = $steady_ps"
  echo "line_running_delay_behavioural_ps = $(running_delay steady_fitted)"
  kd_of() {
    local hi lo
    hi=$(one_launch "$1_hi" "$band" "$(calc "$vlock + 0.01")" "$period" "${2:-}")
    lo=$(one_launch "$1_lo" "$band" "$(calc "$vlock - 0.01")" "$period" "${2:-}")
    calc "($hi - $lo) / 0.02 / 1000"
  }
  echo "line_kd_ns_per_v = $(kd_of kd_line)"
  echo "line_kd_behavioural_ns_per_v = $(line_core=clock_core_behavioural kd_of kd_behavioural "$fitted")"
} > line_check.txt &
check_job=$!

# the ten cycles: the held run from the bias over their lock compares, beside their step
wait_mid() {
  until [ -s ten_mid.txt ]; do
    kill -0 "$ten_job" 2> /dev/null || { wait "$ten_job" || die "the ten-cycle run failed, see ten.err and ten.log"; die "the ten-cycle run wrote no ten_mid.txt"; }
    sleep 5
  done
}
wait_mid
geometry 0 $ten_hold $ten_response
largest_step=$ten_step start_held ten_mid.txt "$(edge_ns $hold_at)" "$t_end"
wait "$ten_job" || die "the ten-cycle run failed, see ten.err and ten.log"
cat ten.out
echo "ten_minutes = $(calc "($(date +%s) - $started) / 60")"
echo "ten_pace_s_per_ns = $(pace_of ten "$(figure ten_stop_ns ten.out)")"
bench_line=1 logic_checks ten.txt
bench_line=1 lock_figures ten.txt ten_cycles.txt | sed 's/^/ten_/'
ten_mean=$(hold_mean ten_cycles.txt)
hold_figures ten.txt

# Ten output periods in each of the ten line cycles from the launch on edge 5. A cycle is
# counted from p1 rising to p1 rising, each moved by the delay from p2 rising to its output edge,
# because the last output edge of a launch follows b, close to the next reference edge and to
# p1, and at ss_m40C_1v71 the output path alone is longer than a stage.
"$meas" edges ten.txt 'v(xtop.xcore.p1)' --vdd "$vdd" > ten_p1.txt
"$meas" edges ten.txt 'v(xtop.xcore.p2)' --vdd "$vdd" > ten_p2.txt
"$meas" edges ten.txt 'v(clk_out)' --vdd "$vdd" > ten_clk.txt
counts=$(awk -v from="$(calc "$(edge_ns $((first - 1)))")e-9" '
  FILENAME == ARGV[1] { if ($1 > from) p1[n++] = $1; next }
  FILENAME == ARGV[2] { if ($1 > from && p2 == "") p2 = $1; next }
  { c[++m] = $1; if (p2 != "" && lag == "" && $1 > p2) lag = $1 - p2 }
  END {
    if (lag == "") exit 1
    for (k = 0; k + 1 < n; k++) { x = 0; for (i = 1; i <= m; i++) if (c[i] >= p1[k] + lag && c[i] < p1[k + 1] + lag) x++; printf "%d ", x }
  }' ten_p1.txt ten_p2.txt ten_clk.txt) || die "no output edge after p2 in ten.txt"
echo "# output periods in each reference cycle: $counts"
echo "output_periods_min = $(echo "$counts" | tr ' ' '\n' | grep . | sort -n | head -1)"
echo "output_periods_max = $(echo "$counts" | tr ' ' '\n' | grep . | sort -n | tail -1)"

step_figures ten.txt "$ten_mean"

# The step's own compare must read about the step and every later one a correction of the other
# sign, which peaks before the last compare and from its peak on lies nearer the lock error each
# cycle. The peak is not tied to one compare: the share and the replica delay the correction, and
# at a beta near 0.1 it peaks on the second or third compare after the step (the model's too).
correction=$(awk -v m="$ten_mean" -v s="$step_ps" '
  { d[NR] = $1 - m; n = NR }
  END {
    if (n < 4 || !(d[1] < -s / 2)) { print 0; exit }
    peak = 2
    for (k = 2; k <= n; k++) { if (!(d[k] > 0)) { print -1; exit } if (d[k] > d[peak]) peak = k }
    if (peak == n) { print 0; exit }
    for (k = peak + 1; k <= n; k++) if (!(d[k] < d[k - 1])) { print 0; exit }
    print 1 }' step_transistors.txt)
echo "# step deviations from the lock mean, ps: $(awk -v m="$ten_mean" '{ printf "%.1f ", $1 - m }' step_transistors.txt)"
echo "correction_sign = $correction"

# settling run and line check
wait "$settling_job" || die "the settling run failed, see settling.log"
echo "settling_minutes = $(calc "($(date +%s) - $started) / 60")"
geometry "$settle" $hold_cycles 0
echo "settling_pace_s_per_ns = $(pace_of settling "$settling_stop")"
logic_checks settling.txt
lock_figures settling.txt cycles.txt
wait "$check_job" || die "the line check runs failed"
cat line_check.txt
delay_error=$(calc "$(figure line_running_delay_behavioural_ps line_check.txt) - $steady_ps")
kd_error=$(calc "100 * ($(figure line_kd_behavioural_ns_per_v line_check.txt) / $(figure line_kd_ns_per_v line_check.txt) - 1)")
echo "line_delay_error_ps = $delay_error"
echo "line_kd_error_pct = $kd_error"
echo "loop_minutes = $(calc "($(date +%s) - $started) / 60")"
[ "$(echo "$counts" | wc -w)" -ge 10 ] || die "fewer than ten reference cycles counted in ten.txt: $counts"
[ -z "$(echo "$counts" | tr ' ' '\n' | grep . | grep -vx 10)" ] || die "a reference cycle holds other than ten output periods: $counts"
[ "$correction" = 1 ] || die "the step response does not correct towards lock, see step_transistors.txt"
awk -v d="$delay_error" -v k="$kd_error" 'BEGIN { exit !(d <= 5 && d >= -5 && k <= 5 && k >= -5) }' ||
  die "the behavioural line is $delay_error ps and $kd_error % from the transistor line"
