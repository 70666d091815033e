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
# The output path's runs are shorter: launch 1 unkicked, launches 2 to out_kicked+1 kicked, launch
# out_kicked+2 unkicked for the floor and the last with the step on the trims' bias. Four kicked
# launches give every block and direction five to fifteen kicks across its window (six kicked
# launches gave nine to twenty-one), and the two runs end after seven launches, not nine
# (doc/notes/jitter-output-path-length.md).
out_kicked=4
out_launches=$((out_kicked + 3))
kick_stages="2 4 6 8"
boltzmann=1.380649e-23

# The edge trim as the output path has it, all in this one place: the node that times its edge,
# the clock core's node of the trims' shared bias, and the sources deck's groups, which
# benches/blocks/noise_sources.sp reads as trim_sense and trim_vbnt (and whose held vtrim_vbt and
# vtrim_vclamp it sets to the bias block's operating point).
trim_node=n
trim_bias_node=xcore.vbt
trim_sources() {
  cat <<END
* edge trim at mid-code as its input rises, n held at mid-rail, its bias from sources
vtrim_hi trim_hi 0 {vdd}
vtrim_in trim_in 0 {vdd}
vtrim_vbt trim_vbt 0 0.6
vtrim_vclamp trim_vclamp 0 0.9
xtrim vdd 0 trim_in trim_out trim_vbt trim_vclamp trim_hi 0 0 0 0 0 edge_trim
vtrim_node xtrim.$trim_node 0 {vdd / 2}
htrim_sense trim_sense 0 vtrim_node 1
* the trims' shared bias block on the replica's bias, as in the clock core
xtrim_bias vdd 0 bias_vbn bias_vbp b0 b1 b2 trim_vbnt trim_vclampt trim_bias
END
}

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
  trim_sources
  cat "$root/benches/blocks/noise_sources.sp"
} > sources.sp
background sources spice sources.sp

# output path

# Each of the twenty clk_out edges of a launch comes from one phase edge through its side of one
# converter, one trim and one edge detector, and then through the combiner and the buffer. Odd
# phases reset the output and even ones set it, so edge e of a launch falls for odd e and rises
# for even e. Each block is kicked on the node named here, at its own crossing in that edge.
out_kinds="phase_conv edge_trim edge_det pulse_comb clk_buf"
# the order in which the kicks of a launch go to the blocks; the trim, with the slowest edge, twice
out_turns="phase_conv edge_trim edge_det edge_trim pulse_comb clk_buf"
declare -A out_before=([phase_conv]=350 [edge_trim]=600 [edge_det]=400 [pulse_comb]=300 [clk_buf]=150)
declare -A out_after=([phase_conv]=120 [edge_trim]=150 [edge_det]=100 [pulse_comb]=150 [clk_buf]=100)
declare -A out_charge=([phase_conv]=1 [edge_trim]=1.5 [edge_det]=3 [pulse_comb]=3 [clk_buf]=2)
# usage: out_node KIND EDGE
out_node() {
  local k=$((($2 - 1) % 10 + 1)) side=""
  (($2 <= 10)) || side=b
  case $1 in
    phase_conv) if [ -z "$side" ]; then echo "xcore.xline.xc$k.da"; else echo "xcore.xline.xc$k.db"; fi ;;
    edge_trim) if [ -z "$side" ]; then echo "xcore.xtr$k.$trim_node"; else echo "xcore.xtf$k.$trim_node"; fi ;;
    edge_det) if [ -z "$side" ]; then echo "xcore.xe$k.pa"; else echo "xcore.xe$k.pb"; fi ;;
    pulse_comb) echo xcomb.x ;;
    clk_buf) echo xcbuf.a1 ;;
    *) die "no output-path block $1" ;;
  esac
}
# the phase edge that starts edge e
out_phase() { local k=$((($1 - 1) % 10 + 1)); if (($1 <= 10)); then echo "v(xcore.p$k)"; else echo "v(xcore.p${k}b)"; fi; }
out_columns="v(clk_out) v($trim_bias_node)"
for kind in $out_kinds; do
  for e in $(seq 1 20); do
    node="v($(out_node "$kind" "$e"))"
    [[ " $out_columns " == *" $node "* ]] || out_columns="$out_columns $node"
  done
done

# open loop at the lock point, launches spaced by $period ns so that each one starts from rest;
# the combiner and the buffer drive the 0.3 pF tree as in the IP
# trtol=1 keeps the time points on the edges: at the default, the kicks' breakpoints moved the
# edges of later unkicked launches by up to 12 ps (doc/notes/jitter-kick-time-step.md).
columns="v(ref) v(xrb.trip) v(xcore.x) v(vbn) v(up) v(dn)"
for k in $kick_stages; do columns="$columns v(xcore.xline.l${k}p)"; done
for k in 1 2 3 4 5 6 7 8 9 10; do columns="$columns v(xcore.p$k)"; done
for k in 1 2 3 4 5 6 7 8 9 10; do columns="$columns v(xcore.p${k}b)"; done
columns="$columns $out_columns"
open_deck() {
  local name=$1 stop=$2 extra=${3:-}
  {
    deck_start "open loop for the impulse sensitivity, band $band, vctrl $vlock"
    line_netlist p10b "$vlock" "$period"
    echo ".option klu noopiter trtol=1"
    code en 1; code pfd_rst 0
    launch_reset
    band_codes "$band"
    echo "xcomb vdd 0 s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 comb combb pulse_comb"
    echo "xcbuf vdd 0 comb clk_out clk_buf"
    echo "cwtree clk_out 0 0.3p"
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

finished sources || die "the noise-source deck failed, see sources.log"
for name in noise_vbn_v noise_pump_up_a noise_pump_dn_a noise_switch_v noise_rest_high_v \
  noise_rest_low_v noise_cap_s_f noise_cap_p_f; do
  printf -v "$name" '%s' "$(figure "$name" sources.log)"
  echo "$name = ${!name}"
done

# fit S(f) = white + flicker / f to a current density, from an output spectrum in V/sqrt(Hz)
# divided by the node impedance where one is given, on a weight that makes each point count alike
# usage: density_fit SPECTRUM [IMPEDANCE] [HIGHEST_HZ]
density_fit() {
  local spectrum=$1 impedance=${2:-} highest=${3:-1.01e9}
  awk -v zfile="$impedance" -v highest="$highest" '
    function fail(m) { print "noise.sh: " m > "/dev/stderr"; bad = 1; exit 1 }
    BEGIN {
      if (zfile != "") while ((getline line < zfile) > 0) {
        split(line, f); if (f[1] + 0 > 0) z[sprintf("%.4e", f[1])] = f[2] + 0 }
    }
    NR == 1 { if ($1 != "frequency") fail("no frequency column in " FILENAME); next }
    $1 + 0 > highest + 0 { next }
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
read -r conv_white conv_flicker <<< "$(density_fit noise_conv.txt)"
read -r trim_white trim_flicker <<< "$(density_fit noise_trim.txt)"
read -r det_white det_flicker <<< "$(density_fit noise_det.txt)"
read -r comb_set_white comb_set_flicker <<< "$(density_fit noise_comb_set.txt)"
read -r comb_reset_white comb_reset_flicker <<< "$(density_fit noise_comb_reset.txt)"
read -r buf_white buf_flicker <<< "$(density_fit noise_buf.txt)"
# The trims' vbt falls off above its rc's corner of a few MHz, and it only modulates the edges
# slowly, so its density is fitted up to half the reference, where white plus flicker overstates it.
read -r trim_bias_white trim_bias_flicker <<< "$(density_fit noise_trim_bias.txt "" "$(calc "$fref / 2")")"
: > densities.txt
for group in switch high low vbn pump refbuf set clear conv trim det comb_set comb_reset buf trim_bias; do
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

# every crossing of the named columns at the middle of each column's swing after the first
# reference edge: column, rise or fall, time
crossings() {
  local file=$1
  shift
  awk -v names="$*" '
    FNR == 1 {
      pass++
      if (pass == 1) {
        n = split(names, want, " ")
        for (i = 1; i <= NF; i++) col[$i] = i
        for (k = 1; k <= n; k++) if (!(want[k] in col)) { print "noise.sh: no column " want[k] > "/dev/stderr"; exit 1 }
      }
      next
    }
    pass == 1 {
      if ($1 < 2e-9) next
      for (k = 1; k <= n; k++) { v = $(col[want[k]]); if (!(k in lo) || v < lo[k]) lo[k] = v; if (!(k in hi) || v > hi[k]) hi[k] = v }
      next
    }
    {
      for (k = 1; k <= n; k++) {
        v = $(col[want[k]]); m = (lo[k] + hi[k]) / 2
        if (FNR > 2 && $1 >= 2e-9 && (last[k] - m) * (v - m) < 0)
          printf "%s %s %.9e\n", want[k], (v > last[k] ? "rise" : "fall"), t0 + (m - last[k]) * ($1 - t0) / (v - last[k])
        last[k] = v
      }
      t0 = $1
    }' "$file" "$file"
}

# clk_out edges of every launch: launch, edge, rise or fall, time; twenty in every launch after
# the first, falling first, to launch LAUNCHES (the single run's last unless given)
# usage: clock_edges CROSSINGS [LAUNCHES]
clock_edges() {
  awk -v p="${period}e-9" -v n="${2:-$launches}" '$1 == "v(clk_out)" {
      j = int(($3 - 2e-9) / p) + 1; e = ++count[j]; print j, e, $2, $3
      if (j > 1 && $2 != (e % 2 ? "fall" : "rise")) bad = 1 }
    END { for (j = 2; j <= n; j++) if (count[j] != 20) bad = 1; exit bad }' "$1"
}

# output-path kick plan over launches 2 to out_kicked+1: within a launch the ten edges of each
# direction go to the blocks in the order of out_turns, shifted by one turn a launch, and the kicks
# of a block and direction step from out_before ps before its node's crossing to out_after ps
# after it. The converter of ph9 is never kicked, because ph9 resets the launcher and its shift
# would move every later edge of the launch; that edge goes to the next block in turn.
crossings single.txt $out_columns > single_crossings.txt
clock_edges single_crossings.txt > single_clock.txt || die "clk_out has not twenty alternating edges in every launch of the unkicked run, see single_clock.txt"
for kind in $out_kinds; do
  for e in $(seq 1 20); do
    way=fall
    case $kind in pulse_comb|clk_buf) ((e % 2 == 0)) || way=rise ;; esac
    echo "$kind $e v($(out_node "$kind" "$e")) $way"
  done
done > out_nodes.txt
before="" after="" charges=""
for kind in $out_kinds; do
  before="$before ${out_before[$kind]}" after="$after ${out_after[$kind]}" charges="$charges ${out_charge[$kind]}"
done
awk -v n="$out_kicked" -v kinds="$out_kinds" -v turns="$out_turns" -v before="$before" -v after="$after" \
  -v charges="$charges" '
  FILENAME == ARGV[1] { node[$1, $2] = $3; way[$1, $2] = $4; next }
  FILENAME == ARGV[2] { clock[$1, $2] = $4; next }
  { m = ++count[$1]; ct[$1, m] = $3; cd[$1, m] = $2 }
  function last_before(column, dir, t,   i, best) {
    best = ""
    for (i = 1; i <= count[column]; i++) if (cd[column, i] == dir && ct[column, i] < t && ct[column, i] > t - 2e-9) best = ct[column, i]
    return best
  }
  END {
    nk = split(kinds, kind, " "); split(before, b, " "); split(after, a, " "); split(charges, q, " ")
    nt = split(turns, turn, " ")
    for (k = 1; k <= nk; k++) index_of[kind[k]] = k
    for (j = 0; j < n; j++) for (e = 1; e <= 20; e++) {
      t = (int((e - 1) / 2) + j) % nt + 1
      if (turn[t] == "phase_conv" && e == 9) t = t % nt + 1
      r++; rk[r] = index_of[turn[t]]; rj[r] = j + 2; re[r] = e; rp[r] = e % 2 ? "fall" : "rise"
      total[rk[r], rp[r]]++
    }
    for (x = 1; x <= r; x++) {
      k = rk[x]; m = seen[k, rp[x]]++
      if (total[k, rp[x]] < 3) { print "noise.sh: fewer than three " kind[k] " kicks" > "/dev/stderr"; exit 1 }
      offset = (-b[k] + (a[k] + b[k]) * m / (total[k, rp[x]] - 1)) * 1e-12
      column = node[kind[k], re[x]]
      t = last_before(column, way[kind[k], re[x]], clock[rj[x], re[x]])
      if (t == "") { print "noise.sh: no crossing of " column " before edge " re[x] " of launch " rj[x] > "/dev/stderr"; exit 1 }
      sub(/^v\(/, "", column); sub(/\)$/, "", column)
      printf "%s %s %d %d %.9e %.6e %.6e %s %.9e\n", kind[k], rp[x], rj[x], re[x], t + offset, offset, q[k] * 1e-15, column, t
    }
  }' out_nodes.txt single_clock.txt single_crossings.txt > out_kicks.txt || die "no output-path kick plan, see out_kicks.txt"

# Each output-path kick is a triangle 10 ps wide at its base, since the fastest of these nodes
# switch in about 50 ps. The kicks go in twice, once positive and once negative, and a shift is
# half the difference of the two runs, so that the kicks' even order drops out. The last launch
# carries a current step on the trims' vbt from its reference edge on, positive in the one run
# and negative in the other.
# usage: out_sources SIGN, + or -
out_sources() {
  awk -v sign="${1}1" '{ i = sign * $7 / 5e-12
    printf "ikout%d 0 %s pwl(%.9e 0 %.9e %.6e %.9e 0)\n", NR, $8, $5 - 5e-12, $5, i, $5 + 5e-12 }' out_kicks.txt
  echo "itrim_step 0 $trim_bias_node pwl(0 0 ${out_step_at}n 0 $(calc "$out_step_at + 0.3")n $([ "$1" = + ] || echo -)0.5u)"
}
out_step_at=$(calc "2 + ($out_launches - 1) * $period")

# the line's kicked run and the output path's two runs side by side
open_deck kicked "$(calc "2 + $launches * $period - 0.5")" "$sources" &
kicked_job=$!
open_deck outplus "$(calc "2 + $out_launches * $period - 0.5")" "$(out_sources +)" &
outplus_job=$!
open_deck outminus "$(calc "2 + $out_launches * $period - 0.5")" "$(out_sources -)" &
outminus_job=$!
wait "$kicked_job" || die "the kicked open-loop run failed, see kicked.log"
wait "$outplus_job" || die "the output path's positive run failed, see outplus.log"
wait "$outminus_job" || die "the output path's negative run failed, see outminus.log"

# edge of every column in every launch of both runs, relative to the launch's reference edge
observed="v(ref):rise"
for k in 1 2 3 4 5 6 7 8 9 10; do observed="$observed v(xcore.p$k):rise v(xcore.p${k}b):rise"; done
for name in kicked single; do
  : > "${name}_edges.txt"
  for item in $observed; do
    edges "$name" "${item%:*}" "--${item##*:}" | awk -v c="$item" -v p="${period}e-9" -v n="$launches" '
      { j = int(($1 - 2e-9) / p) + 1; if (j <= n && !(j in seen)) { seen[j] = 1; printf "%s %d %.6e\n", c, j, $1 - 2e-9 - (j - 1) * p } }' >> "${name}_edges.txt"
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

# output path: half the difference of the two signed runs at every clk_out edge; the floor from
# the unkicked launches 1 and out_kicked+2, and each kick's shift per coulomb
phase_list=""
for e in $(seq 1 20); do phase_list="$phase_list $(out_phase "$e")"; done
for name in outplus outminus; do
  crossings $name.txt 'v(clk_out)' $phase_list > ${name}_crossings.txt
  clock_edges ${name}_crossings.txt "$out_launches" > ${name}_clock.txt ||
    die "clk_out has not twenty alternating edges in every launch of the output path's run, see ${name}_clock.txt"
done
awk 'FILENAME == ARGV[1] { minus[$1, $2] = $4; next } { printf "%d %d %s %.6e\n", $1, $2, $3, ($4 - minus[$1, $2]) / 2 }' \
  outminus_clock.txt outplus_clock.txt > out_shifts.txt
out_second=$((out_kicked + 2))
echo "noise_out_floor_ps = $(awk -v r2="$out_second" '$1 == 1 || $1 == r2 { x = $4 < 0 ? -$4 : $4; if (x > m) m = x }
  END { printf "%.4f", m * 1e12 }' out_shifts.txt)"
awk 'FILENAME == ARGV[1] { shift[$1, $2] = $4; next }
  { printf "%s %s %d %d %.6e %.6e %.6e\n", $1, $2, $3, $4, $6, shift[$3, $4] / $7, shift[$3, $4] }' \
  out_shifts.txt out_kicks.txt > out_isf.txt
echo "noise_out_kicks = $(wc -l < out_isf.txt)"
for kind in $out_kinds; do
  echo "noise_${kind}_peak_shift_ps = $(awk -v k="$kind" '$1 == k { x = $7 < 0 ? -$7 : $7; if (x > m) m = x }
    END { printf "%.3f", m * 1e12 }' out_isf.txt)"
done
# integrals over the kick offset for one block and direction, as for the line
# usage: integrate_out KIND DIRECTION WHITE FLICKER
integrate_out() {
  awk -v kind="$1" -v way="$2" -v w="$3" -v f="$4" '
    $1 == kind && $2 == way { n++; tau[n] = $5; h[n] = $6 }
    END {
      if (n < 3) { print "noise.sh: fewer than three " kind " kicks on " way "ing edges" > "/dev/stderr"; exit 1 }
      for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (tau[j] < tau[i]) {
        x = tau[i]; tau[i] = tau[j]; tau[j] = x; x = h[i]; h[i] = h[j]; h[j] = x }
      for (i = 1; i < n; i++) {
        dt = tau[i + 1] - tau[i]
        square += dt * w * (h[i] ^ 2 + h[i + 1] ^ 2) / 2
        linear += dt * sqrt(f) * (h[i] + h[i + 1]) / 2
      }
      printf "%.6e %.6e\n", square, linear
    }' out_isf.txt
}

# Each block's record is that of the worse direction. An edge passes one converter side, one trim
# and one detector side, so their records are those of one instance.
out_records=""
for kind in $out_kinds; do
  worst=""
  for way in rise fall; do
    case $kind in
      phase_conv) group=conv ;;
      edge_trim) group=trim ;;
      edge_det) group=det ;;
      pulse_comb) if [ $way = rise ]; then group=comb_set; else group=comb_reset; fi ;;
      clk_buf) group=buf ;;
    esac
    white=${group}_white flicker=${group}_flicker
    read -r square linear <<< "$(integrate_out "$kind" "$way" "${!white}" "${!flicker}")"
    [ -n "${linear:-}" ] || die "no integral for $kind on its ${way}ing edges"
    worst=$(awk -v w="$worst" -v s="$square" -v l="$linear" -v fref="$fref" 'BEGIN {
      v = s / fref * (40e6 - 1e4) + l ^ 2 * log(4000)
      split(w, o, " "); if (w == "" || v > o[3]) printf "%.6e %.6e %.6e", s / fref, l ^ 2, v; else print w }')
  done
  read -r white flicker _ <<< "$worst"
  out_records="${out_records}noise $kind direct $white $flicker"$'\n'
done

# trims' bias: the shift that the trims add to each edge of the stepped launch, against the step
# on their vbn at the trim's own crossing; a least-squares gain over the twenty edges
trim_crossings=$(for e in $(seq 1 20); do
  awk -v j="$out_launches" -v e="$e" -v column="v($(out_node edge_trim "$e"))" '
    FILENAME == ARGV[1] { if ($1 == j && $2 == e) t = $4; next }
    $1 == column && $2 == "fall" && $3 < t { c = $3 }
    END { if (c == "") exit 1; printf "%.9e\n", c }' single_clock.txt single_crossings.txt ||
    die "no trim crossing before edge $e of launch $out_launches"
done)
# value of a column at each of the given times, ascending
values_at() {
  awk -v column="$2" -v times="$3" '
    BEGIN { n = split(times, want, " ") }
    FNR == 1 { for (i = 1; i <= NF; i++) if ($i == column) c = i; if (!c) exit 1; next }
    { while (k < n && $1 >= want[k + 1] && t0 != "") { k++; printf "%.9e\n", v0 + ($c - v0) * (want[k] - t0) / ($1 - t0) } t0 = $1; v0 = $c }
    END { if (k < n) exit 1 }' "$1"
}
bias_moved=$(values_at outplus.txt "v($trim_bias_node)" "$trim_crossings") || die "no trim bias in outplus.txt"
bias_rest=$(values_at outminus.txt "v($trim_bias_node)" "$trim_crossings") || die "no trim bias in outminus.txt"
# phase edge of each clk_out edge in the stepped launch, both runs
phase_times() {
  local e
  for e in $(seq 1 20); do
    awk -v j="$out_launches" -v column="$(out_phase "$e")" -v p="${period}e-9" '
      $1 == column && $2 == "rise" && int(($3 - 2e-9) / p) + 1 == j { print $3; found = 1; exit }
      END { if (!found) exit 1 }' "$1" || die "no rising $(out_phase "$e") in launch $out_launches of $1"
  done
}
trim_gain=$(paste -d ' ' \
    <(awk -v j="$out_launches" '$1 == j { print $2, $4 * 2 }' out_shifts.txt) \
    <(phase_times outplus_crossings.txt) <(phase_times outminus_crossings.txt) \
    <(echo "$bias_moved") <(echo "$bias_rest") | awk '
    NF != 6 { exit 1 }
    { s = $2 - ($3 - $4); v = $5 - $6; sv += s * v; vv += v * v; if (v > m) m = v }
    END { if (!(m > 1e-3)) exit 1; printf "%.6e %.6e\n", sv / vv, m }') ||
  die "the trims' vbt step did not move vbt by 1 mV or an edge is missing, see out_shifts.txt"
read -r trim_bias_gain trim_bias_step <<< "$trim_gain"
echo "noise_trim_bias_step_mv = $(calc "$trim_bias_step * 1000")"
echo "noise_trim_bias_gain_ps_per_mv = $(calc "$trim_bias_gain * 1e9")"
out_records="${out_records}$(awk -v g="$trim_bias_gain" -v w="$trim_bias_white" -v f="$trim_bias_flicker" \
  'BEGIN { printf "noise edge_trim_bias direct %.4e %.4e", g ^ 2 * w, g ^ 2 * f }')"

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
records="$records
$(awk '{ printf "%s %s %s %.4e %.4e\n", $1, $2, $3, $4, $5 }' <<< "$out_records")"
awk '$4 < 0 || $5 < 0 || !($4 + $5 > 0) { exit 1 }' <<< "$records" || die "a noise record is not positive: $records"
! grep -q '^noise ' "$fit" || die "the fit file already has noise records"
echo "$records" >> "$fit"

# figures: each source's white part in fs^2/Hz, flicker part in fs^2, and its rms from 10 kHz to
# 40 MHz before the loop's shaping
awk '{ printf "noise_%s_white_fs2_per_hz = %.4g\nnoise_%s_flicker_fs2 = %.4g\nnoise_%s_open_fs = %.4g\n",
  $2, $4 * 1e30, $2, $5 * 1e30, $2, sqrt($4 * (40e6 - 1e4) + $5 * log(4000)) * 1e15 }' <<< "$records"
