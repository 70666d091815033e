#!/usr/bin/env bash
# untrimmed stage gaps at 800 MHz of mismatch samples in every band that holds it at ss_125C_1v71
# and at the test condition (the same sample at 25 C and 1.80 V), and trim codes carried between
# those bands. Run from the project's root: bash benches/blocks/spacing_bands.sh
# SEEDS (default "1 2") names the samples, BANDS_DIR the run folder (build/spacing_bands) and
# BANDS_CIRCUITS the folder of the circuits (circuits).
set -euo pipefail

corner=ss_125C_1v71
test_temp=25
test_vdd=1.80
step_fraction=0.008
cells=(ref_buf ref_monitor launcher delay_cell band_load replica_bias phase_conv trim_bias edge_trim edge_det
  pulse_comb clk_buf pfd charge_pump ugb share_gen loop_filter vc_window lock_window)

# the measured cycle's edges of two runs interpolated to the lock point, each wave from its own
# leading edge
# usage: positions A.edges B.edges DELAY_A DELAY_B TARGET, prints the mean stage gap, the weight
# of run B and the 22 edge places, in ps
positions() {
  awk -v da="$3" -v db="$4" -v target="$5" '
    FNR == 1 { file++ }
    { t[file, FNR] = $1 }
    END {
      w = (target - da) / (db - da)
      for (k = 1; k <= 22; k++) {
        lead = k <= 11 ? 1 : 12
        a = t[1, k] - t[1, lead]; b = t[2, k] - t[2, lead]
        place[k] = 1e12 * (a + w * (b - a))
      }
      for (k = 2; k <= 11; k++) d += (place[k] - place[k - 1] + place[k + 11] - place[k + 10]) / 20
      printf "%.4f %.5f", d, w
      for (k = 1; k <= 22; k++) printf " %.4f", place[k]
      printf "\n"
    }' "$1" "$2"
}

# largest and rms deviation of the twenty gaps of a line of places, moved by CODES times STEP
# usage: gap_error "D W P1..P22" [MOVES...] (22 moves in ps, none given for untrimmed)
gap_error() {
  awk -v line="$1" -v moves="${2:-}" '
    BEGIN {
      n = split(line, p, " "); if (n != 24) exit 1
      for (k = 1; k <= 22; k++) place[k] = p[k + 2]
      if (moves != "") { split(moves, m, " "); for (k = 1; k <= 22; k++) place[k] += m[k] }
      for (k = 2; k <= 11; k++) { g[k - 1] = place[k] - place[k - 1]; g[k + 9] = place[k + 11] - place[k + 10] }
      for (j = 1; j <= 20; j++) mean += g[j] / 20
      for (j = 1; j <= 20; j++) { e = g[j] - mean; if (e < 0) e = -e; if (e > worst) worst = e; sq += e * e / 20 }
      printf "%.2f %.2f\n", worst, sqrt(sq)
    }'
}

# moves that bring each edge of a line of places onto one common slope from its wave's leading
# edge, as the measurement program finds them for its codes: the slope of least largest move
moves_of() {
  awk -v line="$1" '
    BEGIN {
      split(line, p, " ")
      for (k = 1; k <= 22; k++) place[k] = p[k + 2]
      n = 0
      for (k = 2; k <= 11; k++) { n++; stage[n] = k - 1; at[n] = place[k]; n++; stage[n] = k - 1; at[n] = place[k + 11] }
      best = 1e30
      for (i = 1; i <= n; i++) for (j = i; j <= n; j++) {
        s = (at[i] + at[j]) / (stage[i] + stage[j]); worst = 0
        for (q = 1; q <= n; q++) { e = stage[q] * s - at[q]; if (e < 0) e = -e; if (e > worst) worst = e }
        if (worst < best) { best = worst; slope = s }
      }
      printf "0"
      for (k = 2; k <= 11; k++) printf " %.4f", (k - 1) * slope - place[k]
      printf " 0"
      for (k = 2; k <= 11; k++) printf " %.4f", (k - 1) * slope - place[k + 11]
      printf "\n"
    }'
}

# moves found in a band of stage delay DA carried to one of DB, as codes of STEP_FRACTION of d:
# whole codes when ROUND is 1, else the exact fraction
carry() {
  awk -v moves="$1" -v da="$2" -v db="$3" -v f="$step_fraction" -v round="$4" '
    BEGIN {
      split(moves, m, " ")
      for (k = 1; k <= 22; k++) {
        code = m[k] / (f * da)
        if (round) code = code < 0 ? -int(-code + 0.5) : int(code + 0.5)
        printf "%s%.4f", (k > 1 ? " " : ""), code * f * db
      }
      printf "\n"
    }'
}

# driver: one folder a sample, with the environment that sign-off gives a bench at the corner
if [ -z "${SIGNOFF_DIR:-}" ]; then
  root=$PWD
  out=${BANDS_DIR:-$root/build/spacing_bands}
  circuits=${BANDS_CIRCUITS:-$root/circuits}
  mkdir -p "$out"
  flock "$root/build/.make.lock" make -s -C "$root" build/bin/yanvel-meas build/bin/yanvel-model > /dev/null

  # The window thresholds at both conditions, from the vc_window taps without mismatch. The
  # block's testbench puts both trip points within 3.6 mV of their taps, and its thresholds follow
  # the control range's ends through its own copy of a stage, so its taps give the thresholds at
  # 25 C and 1.80 V, where benches/control_range.txt has no range.
  mkdir -p "$out/window"
  MISMATCH=0 tools/header "$corner" > "$out/window/header.spice"
  cat > "$out/window/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
END
  cat > "$out/window/window.sp" <<END
vc_window taps at the corner and at the test condition
.include header.spice
.include $circuits/vc_window.spice
vdd vdd 0 {vdd}
vclk clk 0 0
vvc vctrl 0 0.6
xw vdd 0 clk vctrl low high vc_window
.control
op
print v(xw.vlow) v(xw.vhigh)
option temp=$test_temp
alter vdd dc = $test_vdd
op
print v(xw.vlow) v(xw.vhigh)
.endc
.end
END
  (cd "$out/window" && "$root/tools/slot" ngspice -b window.sp > window.log 2>&1) || { echo "window taps failed, see $out/window/window.log" >&2; exit 1; }
  awk '$1 == "v(xw.vlow)" { low[++n] = $3 } $1 == "v(xw.vhigh)" { high[++m] = $3 }
    END { if (n != 2 || m != 2) exit 1
      printf "corner_low_v = %s\ncorner_high_v = %s\ntest_low_v = %s\ntest_high_v = %s\n", low[1], high[1], low[2], high[2] }' \
    "$out/window/window.log" > "$out/window/figures.txt" || { echo "no taps in $out/window/window.log" >&2; exit 1; }

  pids=()
  for seed in ${SEEDS:-1 2}; do
    dir=$out/seed$seed
    mkdir -p "$dir"
    MISMATCH=1 SEED=$seed tools/header "$corner" > "$dir/header.spice"
    if [ "$circuits" = "$root/circuits" ]; then "$root/tools/cells" "${cells[@]}"
    else for cell in "${cells[@]}"; do cat "$circuits/$cell.spice"; done; fi > "$dir/cells.spice"
    SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice \
      SIGNOFF_PROCESS=${corner%%_*} SIGNOFF_VDD=$(sed -n 's/^\.param vdd=//p' "$dir/header.spice") \
      SIGNOFF_TEMP=$(sed -n 's/^\.temp //p' "$dir/header.spice") BANDS_WINDOW=$out/window/figures.txt BANDS_CIRCUITS=$circuits \
      bash "$0" > "$dir/figures.txt" 2> "$dir/errors.txt" &
    pids+=($!)
  done
  status=0
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  for seed in ${SEEDS:-1 2}; do echo "== seed $seed"; cat "$out/seed$seed/figures.txt" "$out/seed$seed/errors.txt"; done
  exit $status
fi

. benches/lib.sh
cd "$run"

target_ps=12500
band=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
[ -n "$band" ] || die "no preset band for $corner in benches/loop_presets.txt"
corner_temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
window=${BANDS_WINDOW:?BANDS_WINDOW is not set}
test_low=$(figure test_low_v "$window")
test_high=$(figure test_high_v "$window")

# measured launch, time step and columns as in the spacing bench
period=12.8
launches=3
stop=$(calc "2 + $launches * $period + 3")
measured_from=$(calc "2 + ($launches - 1) * $period")
tran_step=20p
columns=$(printf 'v(xcore.%s) ' qa q1 q2 q3 q4 q5 q6 q7 q8 q9 q10)
complements=$(printf 'v(xcore.%s) ' qab q1b q2b q3b q4b q5b q6b q7b q8b q9b q10b)

# the spacing bench's netlist, line for line, so that a seed draws the same devices as there
circuits=${BANDS_CIRCUITS:-$root/circuits}
{
  deck_start "spacing, band $band"
  line_netlist b "$vctrl_min" "$period"
  cat <<END
xprobe0 vdd 0 a probe0 xcore.vbt xcore.vclamp 0 0 0 0 0 0 edge_trim
xprobe63 vdd 0 a probe63 xcore.vbt xcore.vclamp vdd vdd vdd vdd vdd vdd edge_trim
.option klu noopiter
END
  code en 1; code pfd_rst 1
  launch_reset
  band_codes "$band"
} | sed "s|^\.include $root/circuits/|.include $circuits/|" > netlist.sp

# The kit draws its mismatch when the netlist is read, so each deck reads it once and moves
# between the conditions in its control block: temperature by option, and every source that
# carries vdd altered, the reference's and the launcher reset's levels and the codes among them.
# usage: condition TEMP SUPPLY [PERIOD_NS]
condition() {
  local temp=$1 supply=$2 reference=${3:-$period} e b
  echo "option temp=$temp"
  echo "alter vdd dc = $supply"
  echo "alter @vref[pulse] = [ 0 $supply 2n 200p 200p $(calc "$reference / 2 - 0.2")n ${reference}n ]"
  echo "alter @vlaunch_rst[pwl] = [ 0 $supply 1.5n $supply 1.6n 0 ]"
  echo "alter ven dc = $supply"
  echo "alter vpfd_rst dc = $supply"
  for e in $(trim_edges); do
    for b in 5 4 3 2 1 0; do
      if ((b == 5)); then echo "alter v${e}_$b dc = $supply"; else echo "alter v${e}_$b dc = 0"; fi
    done
  done
}

# one run of the line at a band and control voltage, every trim at mid-code
# usage: launch NAME BAND VCTRL SUPPLY
launch() {
  cat <<END
alter vvc dc = $3
alter vb0 dc = $(calc "($2 % 2) * $4")
alter vb1 dc = $(calc "(int($2 / 2) % 2) * $4")
alter vb2 dc = $(calc "int($2 / 4) * $4")
tran $tran_step ${stop}n
wrdata $1.txt v(ref) v(a) v(xcore.a) v(xcore.p10b) $columns $complements
destroy all
END
}

deck() {
  local name=$1
  shift
  { cat netlist.sp; echo ".control"; echo "set wr_singlescale"; echo "set wr_vecnames"; cat; echo ".endc"; echo ".end"; } > "$name.sp"
  local start=$SECONDS
  spice "$name.sp"
  echo "minutes_$name = $(calc "($SECONDS - $start) / 60")"
}

# loop delay of a run's last launch and the twenty trimmed edges of its measured cycle
# usage: read_run NAME SUPPLY, prints the loop delay in ps and writes NAME.edges
read_run() {
  local name=$1 supply=$2 column start
  "$meas" lock "$name.txt" --a 'v(xcore.a)' --b 'v(xcore.p10b)' --vdd "$supply" --hold 1 --out "$name.cycles" > /dev/null ||
    die "no launch pairs in $name.txt"
  start=$("$meas" edges "$name.txt" 'v(xcore.qa)' --vdd "$supply" --rise | awk -v f="${measured_from}e-9" '$1 >= f { print; exit }')
  [ -n "$start" ] || die "no measured cycle in $name.txt"
  for column in $columns $complements; do
    "$meas" edges "$name.txt" "$column" --vdd "$supply" --rise |
      awk -v s="$start" -v c="$column" '$1 >= s { print; found = 1; exit } END { if (!found) { print "no edge of " c > "/dev/stderr"; exit 1 } }'
  done > "$name.edges"
  [ "$(wc -l < "$name.edges")" = 22 ] || die "missing edges in $name.txt"
  awk -v t="$period" 'END { if (NR < 2) exit 1; printf "%.3f\n", 1000 * t + $3 }' "$name.cycles" ||
    die "no cycles in $name.cycles"
}

# bands that hold 800 MHz at the corner, by the committed fit
corner_bands=()
declare -A fit_v fit_kd
for b in 0 1 2 3 4 5 6 7; do
  if "$root/build/bin/yanvel-model" lockpoint "$root/model/fits/$corner.fit" --fref-mhz 80 --band "$b" > "fit_$b.txt" 2> /dev/null; then
    corner_bands+=("$b")
    fit_v[$b]=$(figure vctrl_lock_v "fit_$b.txt")
    fit_kd[$b]=$(figure kd_s_per_v "fit_$b.txt")
  fi
done
[ ${#corner_bands[@]} -gt 0 ] || die "no band holds 800 MHz in model/fits/$corner.fit"

# first launch's loop delay of a run from the idle line, in ps, or nothing without its b
first_delay() {
  "$meas" delay "$1.txt" --a 'v(xcore.a)' --b 'v(xcore.p10b)' --vdd "$2" --from 0 > "$1.delay" 2> /dev/null || return 0
  figure loop_delay_ps "$1.delay"
}

# First deck: each corner band at the fit's lock point, read at the corner before any change,
# then two control voltages a band at the test condition, then the preset band again at the
# corner after the round trip. The scan takes the first launch of each run, as the fit does, with
# the reference slowed to 50 ns for those runs alone. At 12.8 ns the running delay far from the
# lock point is a period or more away and pairs b with the wrong a, and where the first launch
# took about 1.5 periods or more, the second launch entered the line before the first one's
# falling edge had left it, and that edge never reached the tenth phase.
scan_bands="0 1 2 3"
scan_vctrl="0.45 0.70"
deck scan <<END
$(for b in "${corner_bands[@]}"; do launch "c${b}_0" "$b" "${fit_v[$b]}" "$vdd"; done)
$(condition "$test_temp" "$test_vdd" 50)
$(for b in $scan_bands; do k=0; for v in $scan_vctrl; do launch "t${b}_$k" "$b" "$v" "$test_vdd"; k=$((k + 1)); done; done)
$(condition "$corner_temp" "$vdd")
$(launch "r${band}_0" "$band" "${fit_v[$band]}" "$vdd")
END

declare -A delay
for b in "${corner_bands[@]}"; do delay[c${b}_0]=$(read_run "c${b}_0" "$vdd"); done
delay[r${band}_0]=$(read_run "r${band}_0" "$vdd")

# the round trip: the same deck's run at the corner before and after the test condition
echo "roundtrip_delay_ps = ${delay[c${band}_0]} ${delay[r${band}_0]}"
echo "roundtrip_largest_edge_change_ps = $(paste "c${band}_0.edges" "r${band}_0.edges" |
  awk '{ e = ($2 - $1) * 1e12; if (e < 0) e = -e; if (e > w) w = e } END { printf "%.4f", w }')"

# Lock points at the test condition, with the inverse first-launch delay linear in vctrl between
# a band's two runs, and the search's path from band 3 against the window thresholds there: a
# lock point above high is a band too fast, below low one too slow.
declare -A test_v test_kd
read -r -a scan_v <<< "$scan_vctrl"
for b in $scan_bands; do
  first=$(first_delay "t${b}_0" "$test_vdd")
  second=$(first_delay "t${b}_1" "$test_vdd")
  [ -n "$first" ] || die "no first launch in band $b at ${scan_v[0]} V at the test condition"
  if [ -z "$second" ]; then
    echo "test_lockpoint_band$b = none, first launch ${first} ps at ${scan_v[0]} V and none within the run at ${scan_v[1]} V"
    continue
  fi
  read -r test_v[$b] test_kd[$b] <<< "$(awk -v va="${scan_v[0]}" -v vb="${scan_v[1]}" -v da="$first" \
    -v db="$second" -v t="$target_ps" 'BEGIN {
      q = (1 / db - 1 / da) / (vb - va); v = va + (1 / t - 1 / da) / q
      printf "%.4f %.6g\n", v, -1e-12 * t * t * q }')"
  echo "test_lockpoint_band$b = ${test_v[$b]} V, first launches $first and $second ps at $scan_vctrl V"
done
fastest=0 slowest=7 test_band=3 path=3
while true; do
  [ -n "${test_v[$test_band]:-}" ] || die "the search reached band $test_band, which has no lock point from the scan"
  if awk -v v="${test_v[$test_band]}" -v h="$test_high" 'BEGIN { exit !(v > h) }'; then
    ((test_band < slowest)) || die "the search failed at the slowest band left, $test_band"
    fastest=$((test_band + 1)); test_band=$(((test_band + 1 + slowest + 1) / 2))
  elif awk -v v="${test_v[$test_band]}" -v l="$test_low" 'BEGIN { exit !(v < l) }'; then
    ((test_band > fastest)) || die "the search failed at the fastest band left, $test_band"
    slowest=$((test_band - 1)); test_band=$(((fastest + test_band - 1) / 2))
  else
    break
  fi
  path="$path $test_band"
done
echo "test_window_v = $test_low $test_high"
echo "test_search_path = $path"
echo "test_band = $test_band"

# second deck: each corner band one gain step from its first run, as in the spacing bench, and
# the test band at its lock point from the scan; third deck: the test band one gain step on
declare -A second_v
for b in "${corner_bands[@]}"; do second_v[$b]=$(calc "${fit_v[$b]} + ($target_ps - ${delay[c${b}_0]}) * 1e-12 / (1.15 * ${fit_kd[$b]})"); done
test_a=${test_v[$test_band]}
deck lock <<END
$(for b in "${corner_bands[@]}"; do launch "c${b}_1" "$b" "${second_v[$b]}" "$vdd"; done)
$(condition "$test_temp" "$test_vdd")
$(launch "t${test_band}_a" "$test_band" "$test_a" "$test_vdd")
END
delay[t${test_band}_a]=$(read_run "t${test_band}_a" "$test_vdd")
test_b=$(calc "$test_a + ($target_ps - ${delay[t${test_band}_a]}) * 1e-12 / (1.15 * ${test_kd[$test_band]})")
deck test <<END
$(condition "$test_temp" "$test_vdd")
$(launch "t${test_band}_b" "$test_band" "$test_b" "$test_vdd")
END

# every case at its lock point: the measurement program's figure beside the places
declare -A place
cases=()
lock_case() {
  local name=$1 first=$2 second=$3 v_first=$4 v_second=$5 supply=$6 da db
  da=${delay[$first]:-$(read_run "$first" "$supply")}
  db=$(read_run "$second" "$supply")
  "$meas" spacing "$first.txt" "$second.txt" --delay-a "$da" --delay-b "$db" --target "$target_ps" --vdd "$supply" \
    --from "${measured_from}e-9" --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" > "$name.spacing"
  place[$name]=$(positions "$first.edges" "$second.edges" "$da" "$db" "$target_ps")
  read -r stage weight _ <<< "${place[$name]}"
  read -r worst rms <<< "$(gap_error "${place[$name]}")"
  printf '%s: lock_v = %.4f, loop_delay_ps = %s %s, stage_ps = %.2f, untrimmed_ps = %s (program %s), rms_ps = %s\n' \
    "$name" "$(calc "$v_first + $weight * ($v_second - $v_first)")" "$da" "$db" "$stage" "$worst" \
    "$(figure spacing_error_ps "$name.spacing")" "$rms"
  cases+=("$name")
}
for b in "${corner_bands[@]}"; do lock_case "corner_band$b" "c${b}_0" "c${b}_1" "${fit_v[$b]}" "${second_v[$b]}" "$vdd"; done
lock_case "test_band$test_band" "t${test_band}_a" "t${test_band}_b" "$test_a" "$test_b" "$test_vdd"

# codes found in one case and applied in another, exact and in whole codes
for from in "${cases[@]}"; do
  moves=$(moves_of "${place[$from]}")
  for to in "${cases[@]}"; do
    [[ $from == corner* && $to == test* ]] && continue
    read -r exact_worst exact_rms <<< "$(gap_error "${place[$to]}" "$(carry "$moves" "${place[$from]%% *}" "${place[$to]%% *}" 0)")"
    read -r whole_worst whole_rms <<< "$(gap_error "${place[$to]}" "$(carry "$moves" "${place[$from]%% *}" "${place[$to]%% *}" 1)")"
    echo "carried $from -> $to: exact_ps = $exact_worst (rms $exact_rms), whole_codes_ps = $whole_worst (rms $whole_rms)"
  done
done
