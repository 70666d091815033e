#!/usr/bin/env bash
# random-jitter sources at the 800 MHz point, appended to a fit file as noise records
# usage: bash benches/noise.sh FITFILE, with the sign-off bench environment
set -euo pipefail
fit=$(realpath "${1:?usage: noise.sh FITFILE}")
[ -s "$fit" ] || { echo "noise.sh: no fit file $fit" >&2; exit 1; }
cd "$(dirname "$0")/.."
. benches/lib.sh
cd "$run"

fref=80e6
target=12.5e-9
period=15
kicked=5
launches=$((kicked + 4))
kick_stages="2 4 6 8"
boltzmann=1.380649e-23

preset=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
[ -n "$preset" ] || die "no preset band for $corner in benches/loop_presets.txt"
band=$preset

# lock point of the preset band from the fit's delay rows: vctrl and the delay slope there
lock=$(awk -v b="$band" -v t="$target" '
  $1 == "delay" && $2 == b { n++; v[n] = $3; d[n] = $4 }
  END {
    for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (v[j] < v[i]) {
      x = v[i]; v[i] = v[j]; v[j] = x; x = d[i]; d[i] = d[j]; d[j] = x }
    for (i = 1; i < n; i++) if (d[i] <= t && t <= d[i + 1] && d[i + 1] > d[i]) {
      s = (d[i + 1] - d[i]) / (v[i + 1] - v[i])
      printf "%.6f %.6g\n", v[i] + (t - d[i]) / s, s; exit }
    exit 1
  }' "$fit") || die "the fit's delay rows of band $band do not reach $target s"
read -r vlock slope <<< "$lock"
temperature=$(awk -v c="$corner" 'BEGIN { n = split(c, f, "_"); t = f[2]; sub(/C$/, "", t); sub(/^m/, "-", t); print t + 273.15 }')
echo "noise_band = $band"
echo "noise_vctrl_lock_v = $vlock"
echo "noise_delay_slope_ns_per_v = $(calc "$slope * 1e9")"

# sources: small-signal noise at the cycle's bias points
{
  deck_start "noise sources at band $band, vctrl $vlock"
  echo ".param vlock=$vlock"
  code en 1
  band_codes "$band"
  cat "$root/benches/blocks/noise_sources.sp"
} > sources.sp
spice sources.sp
for name in noise_vbn_v noise_pump_up_a noise_pump_dn_a noise_switch_v noise_rest_high_v \
  noise_rest_low_v noise_cap_s_f noise_cap_p_f; do
  printf -v "$name" '%s' "$(figure "$name" sources.log)"
  echo "$name = ${!name}"
done

# fit S(f) = white + flicker / f to a current density, from an output spectrum in V/sqrt(Hz)
# divided by the node impedance where one is given, on a weight that makes each point count alike
density_fit() {
  local spectrum=$1 impedance=${2:-}
  awk -v zfile="$impedance" '
    function fail(m) { print "noise.sh: " m > "/dev/stderr"; bad = 1; exit 1 }
    BEGIN {
      if (zfile != "") while ((getline line < zfile) > 0) {
        split(line, f); if (f[1] + 0 > 0) z[sprintf("%.4e", f[1])] = f[2] + 0 }
    }
    NR == 1 { if ($1 != "frequency") fail("no frequency column in " FILENAME); next }
    $1 + 0 > 1.01e9 { next }
    {
      s = $2 * $2
      if (zfile != "") {
        key = sprintf("%.4e", $1)
        if (!(key in z) || z[key] <= 0) fail("no impedance at " $1 " Hz in " zfile)
        s /= z[key] * z[key]
      }
      if (!(s > 0)) fail("density " s " at " $1 " Hz in " FILENAME)
      a = 1 / s; x = 1 / $1
      saa += a * a; saax += a * a * x; saaxx += a * a * x * x; sa += a; sax += a * x; n++
    }
    END {
      if (bad) exit 1
      if (n < 10) fail("only " n " points in " FILENAME)
      det = saa * saaxx - saax * saax
      white = (sa * saaxx - sax * saax) / det
      flicker = (saa * sax - saax * sa) / det
      if (flicker < 0) { flicker = 0; white = sa / saa }
      if (white < 0) { white = 0; flicker = sax / saaxx }
      printf "%.6e %.6e\n", white, flicker
    }' "$spectrum"
}
read -r switch_white switch_flicker <<< "$(density_fit noise_switch.txt impedance_switch.txt)"
read -r high_white high_flicker <<< "$(density_fit noise_rest_high.txt impedance_rest_high.txt)"
read -r low_white low_flicker <<< "$(density_fit noise_rest_low.txt impedance_rest_low.txt)"
read -r vbn_white vbn_flicker <<< "$(density_fit noise_vbn.txt)"
read -r pump_white pump_flicker <<< "$(density_fit noise_pump.txt)"
read -r refbuf_white refbuf_flicker <<< "$(density_fit noise_refbuf.txt)"
read -r set_white set_flicker <<< "$(density_fit noise_set.txt)"
read -r clear_white clear_flicker <<< "$(density_fit noise_clear.txt)"
: > densities.txt
for group in switch high low vbn pump refbuf set clear; do
  white=${group}_white flicker=${group}_flicker
  [ -n "${!white:-}" ] && [ -n "${!flicker:-}" ] || die "no density fit for $group"
  echo "noise_density_${group} = ${!white} ${!flicker}" >> densities.txt
done
cat densities.txt

# stage node capacitance from its impedance at 10 GHz, and the low-frequency impedance of vbn
node_cap=$(awk 'NR > 1 { f = $1; z = $2 } END { printf "%.6e", 1 / (2 * 3.141592653589793 * f * z) }' impedance_switch.txt)
vbn_impedance=$(awk 'NR == 2 { print $2 }' impedance_vbn.txt)
swing=$(calc "$vdd - $vlock")
# kicks: 3% of a stage node's swing charge, 1 fC on the CMOS nodes of the reference buffer and
# launcher (about 4% of a 15 fF node's swing); the vbn step moves vbn by about 10 mV
stage_charge=$(calc "0.03 * $node_cap * $swing")
cmos_charge=1e-15
vbn_current=$(calc "0.01 / $vbn_impedance")
echo "noise_node_cap_ff = $(calc "$node_cap * 1e15")"
echo "noise_stage_kick_fc = $(calc "$stage_charge * 1e15")"

# open loop at the lock point, launches spaced by $period ns so that each one starts from rest
columns="v(ref) v(xrb.trip) v(xcore.x) v(vbn) v(up) v(dn)"
for k in $kick_stages; do columns="$columns v(xcore.xline.l${k}p)"; done
for k in 1 2 3 4 5 6 7 8 9 10; do columns="$columns v(xcore.p$k)"; done
for k in 1 2 3 4 5 6 7 8 9 10; do columns="$columns v(xcore.p${k}b)"; done
open_deck() {
  local name=$1 stop=$2 extra=${3:-}
  {
    deck_start "open loop for the impulse sensitivity, band $band, vctrl $vlock"
    line_netlist p10b "$vlock" "$period"
    echo ".option klu noopiter"
    code en 1; code pfd_rst 0
    launch_reset
    band_codes "$band"
    [ -z "$extra" ] || printf '%s\n' "$extra"
    cat <<END
.control
set wr_singlescale
set wr_vecnames
tran 50p ${stop}n
wrdata $name.txt $columns
.endc
.end
END
  } > "$name.sp"
  spice "$name.sp"
}

# edge times of a column, one a line, or nothing where it has none
edges() { "$meas" edges "$1.txt" "$2" --vdd "$vdd" "${@:3}" 2> /dev/null || true; }

# the unkicked run; crossings of its first launch, relative to its reference edge at 2 ns
open_deck single "$(calc "2 + $launches * $period - 0.5")"
middle=$(calc "($vdd + $vlock) / 2")
{
  echo "trip $(edges single 'v(xrb.trip)' --fall | head -1)"
  echo "xrise $(edges single 'v(xcore.x)' --rise | head -1)"
  echo "xfall $(edges single 'v(xcore.x)' --fall | head -1)"
  for k in $kick_stages; do
    echo "rise$k $(edges single "v(xcore.xline.l${k}p)" --rise --threshold "$middle" | head -1)"
    echo "fall$k $(edges single "v(xcore.xline.l${k}p)" --fall --threshold "$middle" | head -1)"
  done
  echo "a $(edges single 'v(xcore.p1)' --rise | head -1)"
  echo "b $(edges single 'v(xcore.p10b)' --rise | head -1)"
} > crossings.txt
awk 'NF != 2 { exit 1 }' crossings.txt || die "a crossing is missing from the unkicked launch, see crossings.txt"
loop_delay=$(awk '$1 == "a" { a = $2 } $1 == "b" { b = $2 } END { printf "%.1f", (b - a) * 1e12 }' crossings.txt)
echo "noise_open_delay_ps = $loop_delay"
d=$(calc "$loop_delay / 20 * 1e-12")


# kick plan: launch 1 settles the line and is not used, launches 2 and kicked+3 are unkicked,
# launches 3 to kicked+2 kicked, the last one with a current step on vbn; offsets from the node's
# own crossing cover the stage nodes from two stage delays before to 1.2 after, and the CMOS
# nodes from 150 ps before to 100 ps after
# Each edge's shift is taken against the same launch of an unkicked run, because the line
# drifts by about 10 ps over the first launches while the input stage's bias filter settles.
awk -v n="$kicked" -v d="$d" -v p="${period}e-9" -v qs="$stage_charge" -v qc="$cmos_charge" \
  -v stages="$kick_stages" '
  { cross[$1] = $2 }
  function kick(kind, stage, j, at, offset, charge, node) {
    printf "%s %d %d %.6e %.6e %.6e %s\n", kind, stage, j, at + offset, offset, charge, node }
  END {
    ns = split(stages, stage, " ")
    total = n * ns
    for (j = 0; j < n; j++) {
      start = (j + 2) * p
      for (s = 1; s <= ns; s++) {
        offset = -2 * d + 3.2 * d * ((s - 1) * n + j) / (total - 1)
        node = "xcore.xline.l" stage[s] "p"
        kick("rise", stage[s], j + 3, start + cross["rise" stage[s]], offset, qs, node)
        kick("fall", stage[s], j + 3, start + cross["fall" stage[s]], offset, qs, node)
      }
      offset = -150e-12 + 250e-12 * j / (n - 1)
      kick("trip", 0, j + 3, start + cross["trip"], offset, qc, "xrb.trip")
      kick("xrise", 0, j + 3, start + cross["xrise"], offset, qc, "xcore.x")
      kick("xfall", 0, j + 3, start + cross["xfall"], offset, qc, "xcore.x")
    }
  }' crossings.txt > kicks.txt

# each kick a triangle 20 ps wide at its base, and the vbn step just after the last unkicked launch
sources=$(awk '{ i = $6 / 10e-12
  printf "ikick%d 0 %s pwl(%.6e 0 %.6e %.6e %.6e 0)\n", NR, $7, $4 - 10e-12, $4, i, $4 + 10e-12 }' kicks.txt)
step_at=$(calc "2 + ($launches - 1) * $period - 1.3")
sources="$sources
ivbn_step 0 vbn pwl(0 0 ${step_at}n 0 $(calc "$step_at + 0.3")n $vbn_current)"
open_deck kicked "$(calc "2 + $launches * $period - 0.5")" "$sources"

# edge of every column in every launch of both runs, relative to the launch's reference edge
observed="v(ref):rise"
for k in 1 2 3 4 5 6 7 8 9 10; do observed="$observed v(xcore.p$k):rise v(xcore.p${k}b):rise"; done
for name in kicked single; do
  : > "${name}_edges.txt"
  for item in $observed; do
    edges "$name" "${item%:*}" "--${item##*:}" | awk -v c="$item" -v p="${period}e-9" '
      { j = int(($1 - 2e-9) / p) + 1; if (!(j in seen)) { seen[j] = 1; printf "%s %d %.6e\n", c, j, $1 - 2e-9 - (j - 1) * p } }' >> "${name}_edges.txt"
  done
  awk -v n="$launches" -v columns="$observed" '{ count[$1]++ }
    END { k = split(columns, c, " "); for (i = 1; i <= k; i++) if (count[c[i]] != n) exit 1 }' "${name}_edges.txt" ||
    die "a launch is missing an edge, see ${name}_edges.txt"
done

# shift of each edge against the unkicked run; the unkicked launches of the kicked run give the
# numerical floor
second=$((kicked + 3))
awk 'FILENAME == "single_edges.txt" { base[$1, $2] = $3; next } { printf "%s %d %.6e\n", $1, $2, $3 - base[$1, $2] }' \
  single_edges.txt kicked_edges.txt > shifts.txt
echo "noise_isf_floor_ps = $(awk -v r2="$second" '$2 == 1 || $2 == 2 || $2 == r2 { x = $3 < 0 ? -$3 : $3; if (x > m) m = x }
  END { printf "%.3f", m * 1e12 }' shifts.txt)"

# shift per coulomb of each kick's own edge: for a stage the change across it and the next stage,
# for the reference buffer the ref edge, for the launcher the change from ref to ph1 or ph9 to ph1
awk 'FILENAME == "shifts.txt" { shift[$1, $2] = $3; next }
  {
    j = $3; s = $2
    if ($1 == "rise") v = shift["v(xcore.p" s + 1 "):rise", j] - shift["v(xcore.p" s - 1 "):rise", j]
    else if ($1 == "fall") v = shift["v(xcore.p" s + 1 "b):rise", j] - shift["v(xcore.p" s - 1 "b):rise", j]
    else if ($1 == "trip") v = shift["v(ref):rise", j]
    else if ($1 == "xrise") v = shift["v(xcore.p1):rise", j] - shift["v(ref):rise", j]
    else v = shift["v(xcore.p1b):rise", j] - shift["v(xcore.p9):rise", j]
    printf "%s %s %d %.6e %.6e %.6e\n", $1, s, j, $5, v / $6, v
  }' shifts.txt kicks.txt > isf.txt
echo "noise_isf_kicks = $(wc -l < isf.txt)"

# the worst edge's whole shift against the sum of the kicks' own shifts, launch by launch
awk -v n="$kicked" 'FILENAME == "shifts.txt" { if ($1 == "v(xcore.p10b):rise") whole[$2] = $3; next }
  { part[$3] += $6 }
  END { for (j = 3; j <= n + 2; j++) { e = whole[j] - part[j]; e = e < 0 ? -e : e; if (e > worst) worst = e }
    printf "noise_isf_sum_error_ps = %.3f\n", worst * 1e12 }' shifts.txt isf.txt

# the kicked node's voltage at each stage kick, read at the same time in the unkicked launch 2
awk -v p="${period}e-9" 'FILENAME == "kicks.txt" { if ($1 == "rise" || $1 == "fall") {
    m++; want[m] = $4 - ($3 - 2) * p; node[m] = "v(xcore.xline.l" $2 "p)" } next }
  FNR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; next }
  { for (i = 1; i <= m; i++) if (!(i in value) && $1 >= want[i] && t0 != "") {
      c = col[node[i]]; value[i] = last[c] + ($c - last[c]) * (want[i] - t0) / ($1 - t0) }
    t0 = $1; for (i = 1; i <= NF; i++) last[i] = $i }
  END { for (i = 1; i <= m; i++) { if (!(i in value)) exit 1; printf "%.6f\n", value[i] } }' \
  kicks.txt <(awk -v from="$(calc "2 + $period")e-9" -v stop="$(calc "2 + 2 * $period")e-9" \
    'NR == 1 || ($1 >= from && $1 <= stop)' kicked.txt) > kick_voltages.txt ||
  die "a stage kick lies outside the second launch"

# integrals over the kick offset of S h^2 (white) and of sqrt(K) h (flicker), trapezoids
# usage: integrate KIND [WHITE FLICKER]; without densities a stage node's is taken at its voltage,
# between the low rest, the switching point and the high rest
integrate() {
  awk -v kind="$1" -v w0="${2:-}" -v f0="${3:-}" -v low="$vlock" -v high="$vdd" \
    -v lw="$low_white" -v lf="$low_flicker" -v sw="$switch_white" -v sf="$switch_flicker" \
    -v hw="$high_white" -v hf="$high_flicker" '
    function pick(u, a, b, c) { return u < 0.5 ? a + (b - a) * 2 * u : b + (c - b) * (2 * u - 1) }
    FILENAME == "kick_voltages.txt" { volt[FNR] = $1; next }
    $1 == "rise" || $1 == "fall" { stage++ }
    $1 == kind {
      n++; tau[n] = $4; h[n] = $5
      if (w0 == "") {
        u = (volt[stage] - low) / (high - low); u = u < 0 ? 0 : (u > 1 ? 1 : u)
        white[n] = pick(u, lw, sw, hw); flick[n] = pick(u, lf, sf, hf)
      } else { white[n] = w0; flick[n] = f0 }
    }
    END {
      if (n < 3) { print "noise.sh: fewer than three " kind " kicks" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (tau[j] < tau[i]) {
        x = tau[i]; tau[i] = tau[j]; tau[j] = x; x = h[i]; h[i] = h[j]; h[j] = x
        x = white[i]; white[i] = white[j]; white[j] = x; x = flick[i]; flick[i] = flick[j]; flick[j] = x }
      for (i = 1; i < n; i++) {
        dt = tau[i + 1] - tau[i]
        square += dt * (white[i] * h[i] ^ 2 + white[i + 1] * h[i + 1] ^ 2) / 2
        linear += dt * (sqrt(flick[i]) * h[i] + sqrt(flick[i + 1]) * h[i + 1]) / 2
      }
      printf "%.6e %.6e\n", square, linear
    }' kick_voltages.txt isf.txt
}
read -r rise_square rise_linear <<< "$(integrate rise)"
read -r fall_square fall_linear <<< "$(integrate fall)"
read -r trip_square trip_linear <<< "$(integrate trip "$refbuf_white" "$refbuf_flicker")"
read -r xrise_square xrise_linear <<< "$(integrate xrise "$set_white" "$set_flicker")"
read -r xfall_square xfall_linear <<< "$(integrate xfall "$clear_white" "$clear_flicker")"

# bias: b per volt of vbn from the stepped launch, against the same launch unkicked
mean_vbn() { "$meas" mean kicked.txt 'v(vbn)' --from "$(calc "2 + ($1 - 1) * $period")n" \
  --to "$(calc "2 + ($1 - 1) * $period + $loop_delay / 1000")n" | awk '{ print $NF }'; }
vbn_rest=$(mean_vbn "$second")
vbn_moved=$(mean_vbn "$launches")
vbn_shift=$(awk -v j="$launches" '$1 == "v(xcore.p10b):rise" && $2 == j { print $3 }' shifts.txt)
vbn_gain=$(calc "$vbn_shift / ($vbn_moved - $vbn_rest)")
echo "noise_vbn_step_mv = $(calc "($vbn_moved - $vbn_rest) * 1000")"
echo "noise_vbn_gain_ps_per_mv = $(calc "$vbn_gain * 1e9")"

# pump on-time: up and dn both high during the detector's reset
intervals() { awk 'FILENAME == ARGV[1] { r[++n] = $1; next } { f[++m] = $1 }
  END { j = 1; for (i = 1; i <= n; i++) { while (j <= m && f[j] <= r[i]) j++; if (j <= m) print r[i], f[j] } }' \
  <(edges kicked "$1" --rise) <(edges kicked "$1" --fall); }
on_time=$(awk 'FILENAME == ARGV[1] { if (NF == 2) { n++; ur[n] = $1; uf[n] = $2 } next }
  NF == 2 { for (i = 1; i <= n; i++) { o = (uf[i] < $2 ? uf[i] : $2) - (ur[i] > $1 ? ur[i] : $1); if (o > 0) { sum += o; count++ } } }
  END { if (!count) exit 1; printf "%.6e", sum / count }' <(intervals 'v(up)') <(intervals 'v(dn)')) ||
  die "no overlap of up and dn in the open-loop run"
pump_current=$(awk -v u="$noise_pump_up_a" -v d="$noise_pump_dn_a" 'BEGIN { printf "%.6g", ((u < 0 ? -u : u) + (d < 0 ? -d : d)) / 2 }')
echo "noise_pump_on_ps = $(calc "$on_time * 1e12")"
echo "noise_pump_ua = $(calc "$pump_current * 1e6")"

# records: line stages both nodes of eleven stages; launcher x twice, for xb; share as kT/C
# on the control for one cycle
records=$(awk -v fref="$fref" -v rs="$rise_square" -v rl="$rise_linear" -v fs="$fall_square" -v fl="$fall_linear" \
  -v ts="$trip_square" -v tl="$trip_linear" -v xrs="$xrise_square" -v xrl="$xrise_linear" \
  -v xfs="$xfall_square" -v xfl="$xfall_linear" -v kv="$vbn_gain" -v vw="$vbn_white" -v vf="$vbn_flicker" \
  -v pw="$pump_white" -v pf="$pump_flicker" -v on="$on_time" -v icp="$pump_current" \
  -v cs="$noise_cap_s_f" -v cp="$noise_cap_p_f" -v kt="$(calc "$boltzmann * $temperature")" -v kd="$slope" '
  BEGIN {
    printf "noise line line %.4e %.4e\n", 22 * (rs + fs) / fref, 22 * (rl + fl) ^ 2
    printf "noise bias line %.4e %.4e\n", kv ^ 2 * vw, kv ^ 2 * vf
    printf "noise share line %.4e %.4e\n", 2 * kd ^ 2 * kt * cs / (cp * (cs + cp)) / fref, 0
    printf "noise pump control %.4e %.4e\n", pw * on / (icp ^ 2 * fref), pf * (on / icp) ^ 2
    printf "noise ref_buf direct %.4e %.4e\n", ts / fref, tl ^ 2
    printf "noise launcher direct %.4e %.4e\n", 2 * (xrs + xfs) / fref, 2 * (xrl ^ 2 + xfl ^ 2)
  }')
awk '$4 < 0 || $5 < 0 || !($4 + $5 > 0) { exit 1 }' <<< "$records" || die "a noise record is not positive: $records"
! grep -q '^noise ' "$fit" || die "the fit file already has noise records"
echo "$records" >> "$fit"

# figures: each source's white part in fs^2/Hz, flicker part in fs^2, and its rms from 10 kHz to
# 40 MHz before the loop's shaping
awk '{ printf "noise_%s_white_fs2_per_hz = %.4g\nnoise_%s_flicker_fs2 = %.4g\nnoise_%s_open_fs = %.4g\n",
  $2, $4 * 1e30, $2, $5 * 1e30, $2, sqrt($4 * (40e6 - 1e4) + $5 * log(4000)) * 1e15 }' <<< "$records"
