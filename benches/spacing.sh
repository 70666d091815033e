#!/usr/bin/env bash
# stage spacing at 800 MHz with the trim codes found at test, one mismatch sample a run: the codes
# are found at 25 C and 1.80 V in the band that the search picks there, and judged at this
# corner in the band that the search picks here, starting from the test band
set -euo pipefail
. benches/lib.sh
cd "$run"

# The row runs at an 80 MHz reference with the codes found at test, in the band that the search
# picks at each condition. The sweep of make spacing-sweep sets SPACING_FREF_MHZ (40), a band at
# the corner (SPACING_BAND) or the codes found at the corner itself (SPACING_CODES=corner).
fref_mhz=${SPACING_FREF_MHZ:-80}
forced_band=${SPACING_BAND:-}
codes_at=${SPACING_CODES:-test}
case $fref_mhz in 40|80) ;; *) die "SPACING_FREF_MHZ must be 40 or 80, not $fref_mhz" ;; esac
[[ -z $forced_band || $forced_band =~ ^[0-7]$ ]] || die "SPACING_BAND must be a band from 0 to 7, not $forced_band"
case $codes_at in test|corner) ;; *) die "SPACING_CODES must be test or corner, not $codes_at" ;; esac
target_ps=$((1000000 / fref_mhz))
test_temp=25
test_vdd=1.80
corner_temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}

# The third launch is measured: in ten launches without mismatch it was within 2 ps of the tenth
# in every stage gap and 16 ps in loop delay, which the interpolation to the lock point takes up.
# The reference runs 2.4% slower than its rate (300 ps at 80 MHz, 600 ps at 40 MHz, as the trim's
# step doubles) so that each launch's last trimmed edge comes before the next launch's first,
# whatever the codes, and the measured cycle holds exactly its own twenty edges
# (doc/notes/edge_trim-band-codes.md, 40 MHz).
period=$(calc "$target_ps / 1000 * (1 + 0.024)")
launches=3
stop=$(calc "2 + $launches * $period + 3")
measured_from=$(calc "2 + ($launches - 1) * $period")

# The trims' outputs switch in about 30 ps, and a 50 ps largest step put their edges up to 10 ps
# from those of a 10 ps step; a 20 ps step keeps them within 2 ps.
tran_step=20p

# trim outputs of the input stage's pair, which is held at mid-code and leads, and of the ten
# phases: the spacing is measured where the trims act
columns=$(printf 'v(xcore.%s) ' qa q1 q2 q3 q4 q5 q6 q7 q8 q9 q10)
complements=$(printf 'v(xcore.%s) ' qab q1b q2b q3b q4b q5b q6b q7b q8b q9b q10b)

mid=(32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32)

# One netlist for every run of the sample, read once a run, so the sample keeps its draws; each
# run moves between the conditions in its control block. The window's own copy gives the search
# its thresholds at each condition, and two probe trims at codes 0 and 63 on the buffered a the
# trim's step.
{
  deck_start "spacing at the test condition and at $corner"
  line_netlist b "$vctrl_min" "$period"
  cat <<END
xprobe0 vdd 0 a probe0 xcore.vbt xcore.vclamp 0 0 0 0 0 0 edge_trim
xprobe63 vdd 0 a probe63 xcore.vbt xcore.vclamp trim_hi trim_hi trim_hi trim_hi trim_hi trim_hi edge_trim
vtrim_hi trim_hi 0 {vdd}
vclk window_clk 0 0
xwindow vdd 0 window_clk vctrl window_low window_high vc_window
.option klu noopiter
END
  code en 1; code pfd_rst 1
  launch_reset
  band_codes 0
} > netlist.sp

# a condition: temperature by option, and every source that carries vdd altered to the supply,
# the trims' bits at the codes given (mid-code unless given)
# usage: condition TEMP SUPPLY PERIOD_NS [CODE...]
condition() {
  local temp=$1 supply=$2 length=$3 codes=("${@:4}")
  [ ${#codes[@]} -gt 0 ] || codes=("${mid[@]}")
  echo "option temp=$temp"
  echo "alter vdd dc = $supply"
  echo "alter vtrim_hi dc = $supply"
  echo "alter @vref[pulse] = [ 0 $supply 2n 200p 200p $(calc "$length / 2 - 0.2")n ${length}n ]"
  echo "alter @vlaunch_rst[pwl] = [ 0 $supply 1.5n $supply 1.6n 0 ]"
  echo "alter ven dc = $supply"
  echo "alter vpfd_rst dc = $supply"
  trim_high=$supply trim_alters "${codes[@]}"
}

band_alters() {
  echo "alter vb0 dc = $(calc "($1 % 2) * $2")"
  echo "alter vb1 dc = $(calc "(int($1 / 2) % 2) * $2")"
  echo "alter vb2 dc = $(calc "int($1 / 4) * $2")"
}

control() {
  local name=$1
  { cat netlist.sp; echo ".control"; echo "set wr_singlescale"; echo "set wr_vecnames"; cat; echo ".endc"; echo ".end"; } > "$name.sp"
  spice "$name.sp"
}

# The search of the logic (doc/logic.md, Band search and harmonic protection), walked on the
# sample: a band whose lock point lies below the window's low threshold is too slow and one above
# its high threshold too fast, each move goes to the middle of the bands left on its side. A band
# is read by one launch from the idle line at each threshold, the first launch alone with the
# reference slowed to four periods, at a 200 ps step with trtol=1 (the delay table's settings, within
# 0.1% of a 20 ps run). The lock point is then taken with the inverse delay linear in vctrl.
# usage: threshold_launch SIDE SUPPLY STOP_NS FALLBACK_S, one launch at the window's SIDE threshold
# that leaves its loop delay in the variable delay_SIDE and the vector delay, or FALLBACK_S where
# b has not arrived by the stop
threshold_launch() {
  local side=$1 half
  half=$(calc "$2 / 2")
  cat <<END
alter vvc dc = \$window_$side
tran 200p ${3}n
let last = v(xcore.p10b)[length(v(xcore.p10b)) - 1]
let arrived = (last gt $half) * (vecmin(v(xcore.p10b)) lt $half)
set delay_$side = $4
if arrived gt 0.5
  meas tran ta when v(xcore.a)=$half rise=1
  meas tran tb when v(xcore.p10b)=$half rise=1
  let delay = tb - ta
  set delay_$side = "\$&delay"
end
let delay = \$delay_$side
END
}

# usage: search_node BAND FASTEST SLOWEST SUPPLY, the control lines of the search from BAND; with
# keep_band set, the band is read at both thresholds and kept
search_node() {
  local band=$1 fastest=$2 slowest=$3 supply=$4 faster slower period_ns
  faster=$(((fastest + band - 1) / 2))
  slower=$(((band + 1 + slowest + 1) / 2))
  period_ns=$(calc "$target_ps / 1000")
  band_alters "$band" "$supply"
  echo "set path = \"\$path $band\""
  threshold_launch low "$supply" "$(calc "2 + $period_ns + 3.5")" 1
  echo "let slow = (delay gt ${target_ps}e-12)"
  [ -z "${keep_band:-}" ] || echo "let slow = 0"
  echo "set slow = \"\$&slow\""
  echo "destroy all"
  echo "if \$slow gt 0.5"
  if ((band > fastest)); then search_node "$faster" "$fastest" $((band - 1)) "$supply"; else echo "set result = fail_slow"; fi
  echo "else"
  threshold_launch high "$supply" "$(calc "2 + 2 * $period_ns + 3")" "$(calc "2 * $period_ns + 1")e-9"
  echo "let fast = (delay lt ${target_ps}e-12)"
  [ -z "${keep_band:-}" ] || echo "let fast = 0"
  echo "set fast = \"\$&fast\""
  echo "destroy all"
  echo "if \$fast gt 0.5"
  if ((band < slowest)); then search_node "$slower" $((band + 1)) "$slowest" "$supply"; else echo "set result = fail_fast"; fi
  echo "else"
  echo "set result = $band"
  echo "end"
  echo "end"
}

# one search at a condition from a start band; prints the band, the lock point's estimate and
# the delay gain there, or fails
# usage: search NAME TEMP SUPPLY START
search() {
  local name=$1 temp=$2 supply=$3 start=$4
  {
    condition "$temp" "$supply" "$(calc "4 * $target_ps / 1000")"
    cat <<END
option trtol=1 reltol=3e-3
op
let window_low = v(xwindow.vlow)
let window_high = v(xwindow.vhigh)
set window_low = "\$&window_low"
set window_high = "\$&window_high"
destroy all
set path = ""
set result = none
set delay_low = 0
set delay_high = 0
END
    search_node "$start" 0 7 "$supply"
    cat <<END
echo "search_band = \$result"
echo "search_path = \$path"
echo "window_low_v = \$window_low"
echo "window_high_v = \$window_high"
echo "delay_low_s = \$delay_low"
echo "delay_high_s = \$delay_high"
END
  } | control "$name"
  local band low high d_low d_high
  band=$(figure search_band "$name.log")
  [[ $band =~ ^[0-7]$ ]] || die "the search from band $start ends in $band at $temp C and $supply V, see $name.log"
  low=$(figure window_low_v "$name.log")
  high=$(figure window_high_v "$name.log")
  d_low=$(figure delay_low_s "$name.log")
  d_high=$(figure delay_high_s "$name.log")
  awk -v b="$band" -v lo="$low" -v hi="$high" -v dl="$d_low" -v dh="$d_high" -v t="${target_ps}e-12" 'BEGIN {
    if (!(dl > 0 && dh > dl)) exit 1
    v = lo + (1 / t - 1 / dl) / (1 / dh - 1 / dl) * (hi - lo)
    kd = t * t * (1 / dl - 1 / dh) / (hi - lo)
    printf "%d %.6f %.6g\n", b, v, kd }' ||
    die "no lock point from the search's delays in $name.log"
}

# one run at a condition, control voltage and codes: the loop delay of its last launch, in ps
# usage: run_line NAME TEMP SUPPLY BAND VCTRL CODE...
run_line() {
  local name=$1 temp=$2 supply=$3 band=$4 vc=$5
  shift 5
  {
    condition "$temp" "$supply" "$period" "$@"
    band_alters "$band" "$supply"
    cat <<END
alter vvc dc = $vc
tran $tran_step ${stop}n
wrdata $name.txt v(ref) v(a) v(probe0) v(probe63)
+ v(xcore.a) v(xcore.p10b) $columns $complements
END
  } | control "$name"

  # e is the last b less the next a, which is the loop delay less the reference period
  "$meas" lock "$name.txt" --a 'v(xcore.a)' --b 'v(xcore.p10b)' --vdd "$supply" --hold 1 --out "$name.cycles" > /dev/null ||
    die "no launch pairs in $name.txt"
  awk -v t="$period" 'END { if (NR < 2) exit 1; printf "%.3f\n", 1000 * t + $3 }' "$name.cycles" ||
    die "no cycles in $name.cycles"
}

# The first launches of the search run slower than a line that launches every cycle, so the second
# run is one step of 1.15 times the search's gain from the first and lands within about 30 ps of
# the lock point; each edge is then taken at the lock point between the two runs.
# usage: two_runs PREFIX TEMP SUPPLY BAND V0 KD CODE..., sets d0 d1 v0 v1
two_runs() {
  local prefix=$1 temp=$2 supply=$3 band=$4 kd=$6
  v0=$5
  shift 6
  d0=$(run_line "${prefix}0" "$temp" "$supply" "$band" "$v0" "$@")
  v1=$(calc "$v0 + ($target_ps - $d0) * 1e-12 / (1.15 * $kd)")
  d1=$(run_line "${prefix}1" "$temp" "$supply" "$band" "$v1" "$@")
}

# the band by the search, the untrimmed edges at the lock point, the trim's step from the probes'
# rising edges in the measured launch, and the codes
# usage: find_codes PREFIX TEMP SUPPLY START, sets found_band step codes
find_codes() {
  local prefix=$1 temp=$2 supply=$3 start=$4 v kd t0 t63
  read -r found_band v kd <<< "$(search "${prefix}_search" "$temp" "$supply" "$start")"
  two_runs "$prefix" "$temp" "$supply" "$found_band" "$v" "$kd" "${mid[@]}"
  probe_at() { "$meas" edges "${prefix}1.txt" "$1" --vdd "$supply" --rise | awk -v f="${measured_from}e-9" '$1 > f { print; exit }'; }
  t0=$(probe_at 'v(probe0)')
  t63=$(probe_at 'v(probe63)')
  [ -n "$t0" ] && [ -n "$t63" ] || die "no probe edge after ${measured_from} ns in ${prefix}1.txt"
  step=$(calc "($t63 - $t0) * 1e12 / 63")
  "$meas" trim "${prefix}0.txt" "${prefix}1.txt" --delay-a "$d0" --delay-b "$d1" --target "$target_ps" --vdd "$supply" \
    --from "${measured_from}e-9" --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" \
    --step "$step" --mid 32 --top 63 > trim.txt
  read -r -a codes <<< "$(awk -F' = ' '$1 == "codes" { gsub(",", " ", $2); print $2 }' trim.txt)"
  [ "${#codes[@]}" = 20 ] || die "no twenty codes in trim.txt"
  echo "vctrl_found_v = $v0 $v1" > found.txt
  echo "loop_delay_found_ps = $d0 $d1" >> found.txt
}

# At test the search starts from the register's reset band 3. At the corner the band in which the
# codes were found is the search's start, as the register holds it after test, and the codes are
# applied in the band that the search ends in.
if [ "$codes_at" = test ]; then
  find_codes test "$test_temp" "$test_vdd" 3
else
  find_codes found "$corner_temp" "$vdd" 3
fi
test_band=$found_band
keep_band=$forced_band
read -r band corner_v corner_kd <<< "$(search corner_search "$corner_temp" "$vdd" "${forced_band:-$test_band}")"
keep_band=""
two_runs corner "$corner_temp" "$vdd" "$band" "$corner_v" "$corner_kd" "${codes[@]}"
"$meas" spacing corner0.txt corner1.txt --delay-a "$d0" --delay-b "$d1" --target "$target_ps" --vdd "$vdd" \
  --from "${measured_from}e-9" --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" > trimmed.txt

echo "error_ps = $(figure spacing_error_ps trimmed.txt)"
echo "error_untrimmed_ps = $(figure spacing_error_ps trim.txt)"
echo "fref_mhz = $fref_mhz"
echo "codes_found_at_corner = $([ "$codes_at" = corner ] && echo 1 || echo 0)"
echo "test_band = $test_band"
echo "corner_band = $band"
echo "stage_ps = $(figure stage_gap_ps trimmed.txt)"
echo "trim_step_ps = $step"
echo "code_low = $(figure code_low trim.txt)"
echo "code_high = $(figure code_high trim.txt)"
echo "code_largest_offset = $(figure largest_offset trim.txt)"
echo "code_offset_end = 31"
echo "codes_clipped = $(figure clipped trim.txt)"
echo "residual_ps = $(figure residual_ps trim.txt)"
sed 's/_found_/_test_/' found.txt
echo "vctrl_corner_v = $v0 $v1"
echo "loop_delay_corner_ps = $d0 $d1"
echo "# search paths: $(awk '$1 == "search_path" { $1 = $2 = ""; print $0 }' ./*_search.log | xargs | tr -s ' ')"
echo "runs = 6"
