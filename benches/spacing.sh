#!/usr/bin/env bash
# stage spacing at the 800 MHz operating point, trimmed, one mismatch sample a run
set -euo pipefail
. benches/lib.sh
cd "$run"

target_ps=12500
band=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
[ -n "$band" ] || die "no preset band for $corner in benches/loop_presets.txt"

# The third launch is measured: in ten launches without mismatch it was within 2 ps of the tenth
# in every stage gap and 16 ps in loop delay, which the interpolation to the lock point takes up.
# The reference runs 300 ps slower than 80 MHz so that each launch's last trimmed edge comes
# before the next launch's first, whatever the codes, and the measured cycle holds exactly its own
# twenty edges.
period=12.8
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

# Every run simulates the same netlist, so a mismatch sample keeps its draws, and its control
# block sets vctrl and the codes. Two probe trims at codes 0 and 63 on the buffered a give the
# trim's mean step at this corner.
{
  deck_start "spacing, band $band"
  line_netlist b "$vctrl_min" "$period"
  cat <<END
xprobe0 vdd 0 a probe0 vbn 0 0 0 0 0 0 edge_trim
xprobe63 vdd 0 a probe63 vbn vdd vdd vdd vdd vdd vdd edge_trim
.option klu noopiter
END
  code en 1; code pfd_rst 1
  launch_reset
  band_codes "$band"
} > netlist.sp

# one run at a control voltage and twenty codes: the loop delay of its last launch, in ps
# usage: run_line NAME VCTRL CODE...
run_line() {
  local name=$1 vc=$2
  shift 2
  {
    cat netlist.sp
    echo ".control"
    echo "alter vvc dc = $vc"
    trim_alters "$@"
    cat <<END
set wr_singlescale
set wr_vecnames
tran $tran_step ${stop}n
wrdata $name.txt v(ref) v(a) v(probe0) v(probe63)
+ v(xcore.a) v(xcore.p10b) $columns $complements
.endc
.end
END
  } > "$name.sp"
  spice "$name.sp"

  # e is the last b less the next a, which is the loop delay less the reference period
  "$meas" lock "$name.txt" --a 'v(xcore.a)' --b 'v(xcore.p10b)' --vdd "$vdd" --hold 1 --out "$name.cycles" > /dev/null ||
    die "no launch pairs in $name.txt"
  awk -v t="$period" 'END { if (NR < 2) exit 1; printf "%.3f\n", 1000 * t + $3 }' "$name.cycles" ||
    die "no cycles in $name.cycles"
}

# The untrimmed edges are taken at the lock point from two runs at mid-code, each edge linearly
# in the loop delay between them. The first runs at the lock point of the committed fit of this
# corner. The fit's delays are single launches from an idle line, longer than a later launch,
# and the running gain is about 15% above the fit's, so the second run, one step of 1.15 times
# the fit's gain from the first, lands within about 30 ps of the lock point.
build build/bin/yanvel-model > /dev/null || die "cannot build the model program"
"$root/build/bin/yanvel-model" lockpoint "$root/model/fits/$corner.fit" --fref-mhz 80 --band "$band" \
  > lockpoint.txt || die "no lock point in band $band of model/fits/$corner.fit"
v0=$(figure vctrl_lock_v lockpoint.txt)
kd=$(figure kd_s_per_v lockpoint.txt)
mid=(32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32 32)
d0=$(run_line run0 "$v0" "${mid[@]}")
v1=$(calc "$v0 + ($target_ps - $d0) * 1e-12 / (1.15 * $kd)")
d1=$(run_line run1 "$v1" "${mid[@]}")

# the trim's step at this corner, from the probes' rising edges in the measured launch
probe_at() { "$meas" edges run1.txt "$1" --vdd "$vdd" --rise | awk -v f="${measured_from}e-9" '$1 > f { print; exit }'; }
t0=$(probe_at 'v(probe0)')
t63=$(probe_at 'v(probe63)')
[ -n "$t0" ] && [ -n "$t63" ] || die "no probe edge after ${measured_from} ns in run1.txt"
step=$(calc "($t63 - $t0) * 1e12 / 63")

# codes that bring each edge onto one common slope from its wave's leading edge
"$meas" trim run0.txt run1.txt --delay-a "$d0" --delay-b "$d1" --target "$target_ps" --vdd "$vdd" \
  --from "${measured_from}e-9" --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" \
  --step "$step" --mid 32 --top 63 > trim.txt
read -r -a codes <<< "$(awk -F' = ' '$1 == "codes" { gsub(",", " ", $2); print $2 }' trim.txt)"
[ "${#codes[@]}" = 20 ] || die "no twenty codes in trim.txt"
weight=$(figure weight_b trim.txt)

# the trimmed run, at the control voltage that the two runs put at the lock point
v2=$(calc "$v0 + $weight * ($v1 - $v0)")
d2=$(run_line run2 "$v2" "${codes[@]}")
"$meas" phases run2.txt --vdd "$vdd" --from "${measured_from}e-9" \
  --ph "$(as_list "$columns")" --phb "$(as_list "$complements")" > trimmed.txt

echo "error_ps = $(figure spacing_error_ps trimmed.txt)"
echo "error_untrimmed_ps = $(figure spacing_error_ps trim.txt)"
echo "stage_ps = $(figure stage_gap_ps trimmed.txt)"
echo "trim_step_ps = $step"
echo "code_low = $(figure code_low trim.txt)"
echo "code_high = $(figure code_high trim.txt)"
echo "code_largest_offset = $(figure largest_offset trim.txt)"
echo "code_offset_end = 31"
echo "codes_clipped = $(figure clipped trim.txt)"
echo "largest_move_ps = $(figure largest_move_ps trim.txt)"
echo "residual_ps = $(figure residual_ps trim.txt)"
echo "vctrl_trimmed_v = $v2"
echo "loop_delay_trimmed_ps = $d2"
echo "runs = 3"
