#!/usr/bin/env bash
# whole transistor loop from reset at 800 MHz with start_band 6, through the logic's own preset,
# launch and tracking, which must move the band out of 6
set -euo pipefail
. benches/lib.sh
. benches/closed.sh
cd "$run"
started=$(date +%s)

fref_mhz=80
period=$(calc "1000 / $fref_mhz")
start_band=6
half=$(calc "$vdd / 2")

# The run holds the first preset (64 edges from edge 3), the launch, the 8 blank cycles, the
# harmonic count and a decision, with the band move that follows it, and stops early once the
# band has left start_band. The stop on the band bits is armed from edge 10, well after the
# logic set the band on edge 3.
edges=120
stop_ns=$(calc "$(edge_ns $((edges - 1))) + 4")
armed_edge=10
settle_ns=3
sample_ns=2

# The preset and a frozen line switch little, so the run leaves its steps to the truncation error
# of the edges, with a largest step of 100 ps. At tt the run takes 0.44 to 0.52 CPU s a simulated
# ns, against 1.64 s at the loop bench's 20 ps, where the limit sets nearly every time point, and
# the two gave the launch's edges within 20 ps and the same flags at every edge.
# SLOW_BAND_STEP names another largest step for a design run.
largest_step=${SLOW_BAND_STEP:-100p}

compile_logic

vectors="v(ref) v(xtop.xcore.x) v(xtop.xcore.xb) v(xtop.xcore.ret) v(xtop.xcore.ph5) v(harmonic) v(vctrl) v(xtop.vs)
+ v(xtop.xvw.vsense) v(low) v(high) v(b2) v(b1) v(b0) v(en) v(pump_en) v(preset) v(presethi) v(pfd_rst) v(launch_rst)
+ v(xtop.a) v(xtop.b) v(xtop.up) v(xtop.dn) v(early) v(late) v(lock) v(cal_fail) v(lost) $phases $complements"
vectors=$(echo "$vectors" | tr -d '+' | tr '\n' ' ')

# a stop for each band bit that leaves its level in start_band
band_stops() {
  local k relation
  for k in 2 1 0; do
    if ((start_band >> k & 1)); then relation='<'; else relation='>'; fi
    echo "stop when time > $(edge_ns $armed_edge)n when v(b$k) $relation $half"
  done
}

{
  deck_start "whole loop from reset at $((10 * fref_mhz)) MHz with the control logic, start_band $start_band"
  echo ".include $root/benches/cosim/yanvel_ctrl.spice"
  bias_top
  ip
  ref_pwl $edges
  logic_instance b2 b1 b0 en pump_en preset presethi pfd_rst launch_rst
  registers 1:$start_band

  # the bridges give no level before the logic's first event, so the operating point takes
  # every control at the level of the logic's reset, which holds it from 0.4 ns
  echo ".ic v(en)=0 v(pump_en)=0 v(preset)=$vdd v(presethi)=0 v(pfd_rst)=$vdd v(launch_rst)=$vdd v(b2)=0 v(b1)=0 v(b0)=0"
  closed_control "$vectors"

  # once a band bit has moved, the run goes on for settle_ns, so that every bit has settled
  band_stops
  cat <<END
tran 20p ${stop_ns}n 0 $largest_step
let last = time[length(time) - 1]
if last lt $(calc "$stop_ns - 1")e-9
  let later = last + ${settle_ns}e-9
  set later = "\$&later"
  delete all
  stop when time > \$later
  resume
end
END
  closed_end slow "$vectors"
} > slow.sp
spice slow.sp
[ -s slow.txt ] || die "the run wrote no slow.txt"

# transitions of a column of the run in ns, none where it has none
crossings() {
  local out
  if out=$("$meas" edges slow.txt "$@" --vdd "$vdd" 2> crossings.err); then
    echo "$out" | awk '{ printf "%.4f\n", $1 * 1e9 }'
    return 0
  fi
  grep -q '^yanvel-meas edges: edges: no \(rising\|falling\) edge' crossings.err ||
    die "cannot read $1 from slow.txt: $(cat crossings.err)"
}
after() { awk -v t="$1" '$1 > t'; }
before() { awk -v t="$1" '$1 < t'; }
edge_of() { awk -v t="$1" -v p="$period" 'BEGIN { printf "%d", int((t - 2) / p + 1e-6) }'; }

# the run's end: the whole count, or a stop after the band left start_band
last_ns=$(awk 'NR > 1 { t = $1 } END { printf "%.4f", t * 1e9 }' slow.txt)

# The controls and flags at every reference edge, sampled sample_ns after it, where the
# logic's outputs and the launcher's flop have settled.
awk -v p="$period" -v d="$sample_ns" -v n="$edges" -v h="$half" '
  NR == 1 {
    for (i = 1; i <= NF; i++) col[$i] = i
    split("v(b2) v(b1) v(b0) v(preset) v(presethi) v(launch_rst) v(pfd_rst) v(pump_en) v(harmonic) v(low) v(high) v(early) v(late) v(lock) v(cal_fail) v(xtop.xcore.x) v(vctrl) v(xtop.xvw.vsense)", names, " ")
    for (i in names) if (!(names[i] in col)) { print "no column " names[i] > "/dev/stderr"; bad = 1; exit }
    print "edge band preset presethi launch_rst pfd_rst pump_en harmonic low high early late lock cal_fail x vctrl_v vsense_v"
    k = 0; next
  }
  {
    while (k < n && $1 * 1e9 >= 2 + k * p + d) {
      band = 4 * ($col["v(b2)"] > h) + 2 * ($col["v(b1)"] > h) + ($col["v(b0)"] > h)
      printf "%d %d", k, band
      split("v(preset) v(presethi) v(launch_rst) v(pfd_rst) v(pump_en) v(harmonic) v(low) v(high) v(early) v(late) v(lock) v(cal_fail) v(xtop.xcore.x)", flags, " ")
      for (i = 1; i <= 13; i++) printf " %d", ($col[flags[i]] > h)
      printf " %.4f %.4f\n", $col["v(vctrl)"], $col["v(xtop.xvw.vsense)"]
      k++
    }
  }
  END { exit bad }' slow.txt > edges.txt || die "cannot tabulate slow.txt"
column() { awk -v c="$1" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) n = i; next } { print $1, $n }' edges.txt; }
at_edge() { awk -v c="$1" -v k="$2" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) n = i; next } $1 == k { print $n; found = 1 } END { exit !found }' edges.txt ||
  die "no $1 at edge $2 in edges.txt"; }
last_edge=$(awk 'NR > 1 { k = $1 } END { print k }' edges.txt)

[ "$(at_edge band $armed_edge)" = $start_band ] || die "the band on edge $armed_edge is $(at_edge band $armed_edge), not start_band $start_band"

# the band's departure, from the first edge at which it reads other than start_band
left_edge=$(column band | awk -v from=$armed_edge -v b=$start_band '$1 >= from && $2 != b { print $1; exit }')
band_left=0
[ -z "$left_edge" ] || band_left=1
if [ "$band_left" = 0 ]; then
  awk -v t="$last_ns" -v s="$stop_ns" 'BEGIN { exit !(t > s - 0.1) }' || die "the run ended at $last_ns ns, short of $stop_ns ns, with the band still $start_band"
else
  awk -v t="$last_ns" -v s="$(edge_ns "$left_edge")" -v d="$sample_ns" 'BEGIN { exit !(t >= s + d) }' ||
    die "the run ended at $last_ns ns, before the band's departure on edge $left_edge had settled"
fi

# the launch: launch_rst falling after the first preset, and what the line did after it
launch_ns=$(crossings 'v(launch_rst)' --fall | after "$(edge_ns 3)" | head -1)
[ -n "$launch_ns" ] || die "launch_rst never fell after the first preset, by $last_ns ns"
launch_edge=$(edge_of "$launch_ns")
x_rises=$(crossings 'v(xtop.xcore.x)' | after "$launch_ns")
x_falls=$(crossings 'v(xtop.xcore.x)' --fall | after "$launch_ns")
p9_rises=$(crossings 'v(xtop.xcore.p9)' | after "$launch_ns")
presets=$(crossings 'v(preset)' | after "$launch_ns")
pfd_release=$(crossings 'v(pfd_rst)' --fall | after "$launch_ns" | head -1)
count() { echo "$1" | grep -c . || true; }
nth() { echo "$1" | sed -n "$2p"; }
up_pulses=0
dn_pulses=0
if [ -n "$pfd_release" ]; then
  up_pulses=$(count "$(crossings 'v(xtop.up)' | after "$pfd_release")")
  dn_pulses=$(count "$(crossings 'v(xtop.dn)' | after "$pfd_release")")
fi

# the first set and reset of x, each phase's rise after that set, and how far the low pulse of x
# that follows the reset went down the line within a period
x_set=$(nth "$x_rises" 1)
x_reset=$(nth "$x_falls" 1)
x_again=$(echo "$x_rises" | after "${x_reset:-1e9}" | head -1)
p9_first=$(nth "$p9_rises" 1)
reach=0
if [ -n "$x_set" ]; then
  for k in 1 2 3 4 5 6 7 8 9 10; do
    rise=$(crossings "v(xtop.xcore.p$k)" | after "$x_set" | head -1)
    if [ -n "$rise" ]; then echo "# p$k rises $(calc "$rise - $x_set") ns after the first set of x"; else echo "# p$k never rises after the first set of x"; fi
  done
fi
if [ -n "$x_reset" ]; then
  for k in 1 2 3 4 5 6 7 8 9 10; do
    fall=$(crossings "v(xtop.xcore.p$k)" --fall | after "$x_reset" | before "$(calc "$x_reset + $period")" | head -1)
    [ -n "$fall" ] || break
    rise=$(crossings "v(xtop.xcore.p$k)" | after "$fall" | head -1)
    echo "# p$k low for $(calc "${rise:-$last_ns} - $fall") ns from $(calc "$fall - $x_reset") ns after the reset of x"
    reach=$k
  done
fi

# the harmonic flag over the tracking that followed the launch, up to the next preset
restart_edge=$last_edge
[ -z "$presets" ] || restart_edge=$(edge_of "$(nth "$presets" 1)")

echo "start_band = $start_band"
echo "edges = $edges"
echo "launch_rst_fall_ns = $launch_ns"
echo "launch_edge = $launch_edge"
echo "vctrl_launch_v = $(at_edge vctrl_v "$launch_edge")"
echo "vsense_launch_v = $(at_edge vsense_v "$launch_edge")"
[ -z "$x_set" ] || echo "launch_to_set_ns = $(calc "$x_set - $launch_ns")"
[ -z "$p9_first" ] || [ -z "$x_set" ] || echo "set_to_ph9_ns = $(calc "$p9_first - $x_set")"
[ -z "$x_again" ] || echo "x_low_pulse_ns = $(calc "$x_again - $x_reset")"
echo "pulse_reach_phase = $reach"
echo "ph9_rises_after_launch = $(count "$p9_rises")"
echo "x_sets_after_launch = $(count "$x_rises")"
echo "up_pulses = $up_pulses"
echo "dn_pulses = $dn_pulses"
echo "track_edges = $((restart_edge - launch_edge))"
echo "harmonic_edges = $(column harmonic | awk -v f="$launch_edge" -v t="$restart_edge" '$1 > f && $1 <= t && $2 == 1' | wc -l)"
echo "low_edges = $(column low | awk -v f="$launch_edge" '$1 > f && $2 == 1' | wc -l)"
echo "presets_after_launch = $(count "$presets")"
for t in $presets; do echo "# preset again on edge $(edge_of "$t") at $t ns"; done
echo "band_left = $band_left"
# -1 where the band stayed
echo "band_left_edge = ${left_edge:--1}"
echo "band_reached = $(awk 'NR > 1 { b = $2 } END { print b }' edges.txt)"
echo "lock = $(at_edge lock "$last_edge")"
echo "cal_fail = $(at_edge cal_fail "$last_edge")"
echo "sim_ns = $last_ns"
cpu=$(awk '/^Total analysis time/ { s = $NF } END { if (s == "") exit 1; printf "%.1f", s }' slow.log) || die "no analysis time in slow.log"
echo "cpu_s = $cpu"
echo "pace_s_per_ns = $(pace_of slow "$last_ns")"
echo "slow_band_minutes = $(calc "($(date +%s) - $started) / 60")"
