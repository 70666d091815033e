#!/usr/bin/env bash
# edge trim step against the stage delay: bash benches/blocks/trim_step.sh [CORNER...]
# corners default to tt_25C_1v80 ss_125C_1v71 ff_m40C_1v89, run side by side (one ngspice run
# each); folders under build/trim_step/CORNER; TRIM_BANDS limits the sweep's bands, TRIM_POINT=0
# leaves out the 800 MHz point
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
corners=${*:-tt_25C_1v80 ss_125C_1v71 ff_m40C_1v89}
target_d=625e-12

# the 22 trims of the clock core in the order that codes are handed out: name, input, output
trims=(tra:a:qa tfa:ab:qab)
for k in 1 2 3 4 5 6 7 8 9 10; do trims+=("tr$k:p$k:q$k" "tf$k:p${k}b:q${k}b"); done

# one bias block for every trim, as in the clock core; every converter output carries
# its trim and a tap buffer, and every pair of trims an edge detector
netlist() {
  local t name in out b k
  cat <<END
trim step against the stage delay
.include header.spice
.include cells.spice
.include $root/circuits/delay_line.spice
.include $root/circuits/yanvel.spice

.subckt drive vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive

vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* launcher stand-in: complementary edges through a cmos driver
vx xsrc 0 pulse(0 {vdd} 1n 50p 50p 10n 1u)
vxb xbsrc 0 pulse({vdd} 0 1n 50p 50p 10n 1u)
xrx xsrc xin sky130_fd_pr__res_generic_po w=1 l=1
xrxb xbsrc xbin sky130_fd_pr__res_generic_po w=1 l=1
xdx vdd 0 xin x drive
xdxb vdd 0 xbin xb drive

* control voltage through a filter-like source impedance
vvc vcsrc 0 0.6
xrvc vcsrc vctrl 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
xcvc vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xrep vdd 0 en vctrl vbp vbn replica_bias
xline vdd 0 x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b delay_line
xtb vdd 0 vbn vbp b0 b1 b2 vbt vclamp trim_bias
END
  for t in "${trims[@]}"; do
    IFS=: read -r name in out <<< "$t"
    echo "x$name vdd 0 $in $out vbt vclamp ${name}_5 ${name}_4 ${name}_3 ${name}_2 ${name}_1 ${name}_0 edge_trim"
    echo "xtap$name vdd 0 $in spare_$name tap_buffer"
    for b in 5 4 3 2 1 0; do echo "v${name}_$b ${name}_$b 0 0"; done
  done
  echo "xe0 vdd 0 qa qab e0 edge_det"
  for k in 1 2 3 4 5 6 7 8 9 10; do echo "xe$k vdd 0 q$k q${k}b e$k edge_det"; done
  echo ".option klu noopiter"
}

# alter lines that set the trims to codes, in trims order
codes() {
  local codes=("$@") k=0 t name b
  for t in "${trims[@]}"; do
    name=${t%%:*}
    for b in 5 4 3 2 1 0; do
      if ((codes[k] >> b & 1)); then echo "alter v${name}_$b dc = $vdd"; else echo "alter v${name}_$b dc = 0"; fi
    done
    k=$((k + 1))
  done
}

# one launch at the set band and vctrl: the stage delay from the first and tenth phase stages'
# crossings on both edges, and every trim's delay from its input's rising edge to its output's.
# x falls nine stage delays after it rises, as the launcher's does, so both edges travel at
# once; the stop is stretched while the tenth stage's falling edge or its trim's edge is
# missing. With x falling four or six stages in, the stage delay at the slow end of band 0 at tt
# read 3.4% or 6.6% short, so each stop is estimated on the long side.
# usage: launch LABEL GUESS_EXPRESSION LARGEST_STEP
launch() {
  local t name in out
  cat <<END
let dguess = $2
set dest = "\$&dguess"
repeat 4
  let hp = 9 * \$dest + 1e-9
  let tstop = 1e-9 + hp + 16 * \$dest + 3e-9
  alter @vx[pulse] = [ 0 $vdd 1n 50p 50p \$&hp 1e-6 ]
  alter @vxb[pulse] = [ $vdd 0 1n 50p 50p \$&hp 1e-6 ]
  tran 1p \$&tstop 0 $3
  let l1 = v(xline.l1p) - v(xline.l1n)
  let l10 = v(xline.l10p) - v(xline.l10n)
  let t1r = -1
  let t1f = -1
  let t10r = -1
  let t10f = -1
  meas tran t1r when l1=0 rise=1
  meas tran t1f when l1=0 fall=1
  meas tran t10r when l10=0 rise=1
  meas tran t10f when l10=0 fall=1
  let tlast = -1
  meas tran tlast when v(q10b)=$half rise=1
  if t10f > 0 & tlast > 0
    break
  end
  let dnext = \$dest * 3
  set dest = "\$&dnext"
end
let dd = ((t10r - t1r) + (t10f - t1f)) / 18
set d_$1 = "\$&dd"
let vcnow = v(vctrl)[0]
echo "line $1 \$&vcnow \$&dd"
END
  for t in "${trims[@]}"; do
    IFS=: read -r name in out <<< "$t"
    cat <<END
let ti = -1
let to = -1
meas tran ti when v($in)=$half rise=1
meas tran to when v($out)=$half rise=1
let td = to - ti
echo "trim $1 $name \$&td"
END
  done
}

band_alters() {
  echo "alter vb0 dc = $(awk -v b="$1" -v s="$vdd" 'BEGIN { print (b % 2) * s }')"
  echo "alter vb1 dc = $(awk -v b="$1" -v s="$vdd" 'BEGIN { print int(b / 2) % 2 * s }')"
  echo "alter vb2 dc = $(awk -v b="$1" -v s="$vdd" 'BEGIN { print int(b / 4) * s }')"
}

run_deck() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || { echo "trim_step: ngspice failed on $PWD/$1.sp" >&2; return 1; }
  # a launch cut short fails its measures and is run again longer, so those errors are left to
  # the tables, which fail on any missing delay
  if grep -v 'Error: measure' "$1.log" | grep -E -q '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted'; then
    echo "trim_step: ngspice reported an error in $PWD/$1.log" >&2; return 1
  fi
}

one_corner() {
  local corner=$1 dir=$root/build/trim_step/$1 band end vc guess k spread=() set previous=
  mkdir -p "$dir"
  cd "$dir"
  "$root/tools/header" "$corner" > header.spice
  "$root/tools/cells" delay_cell band_load replica_bias phase_conv trim_bias edge_trim edge_det > cells.spice
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > .spiceinit
  vdd=$(sed -n 's/^\.param vdd=//p' header.spice)
  half=$(awk -v s="$vdd" 'BEGIN { print s / 2 }')
  read -r vmin vmax <<< "$(awk -v c="$corner" '$1 == c { print $2, $3 }' "$root/benches/control_range.txt")"
  [ -n "${vmax:-}" ] || { echo "trim_step: no control range for $corner" >&2; return 1; }

  # every band at both ends of the range, the codes spread 0 to 63 in steps of 3
  for k in $(seq 0 21); do spread+=($((3 * k))); done
  {
    netlist
    echo ".control"
    echo "save v(vctrl) v(xline.l1p) v(xline.l1n) v(xline.l10p) v(xline.l10n) $(for t in "${trims[@]}"; do IFS=: read -r _ a b <<< "$t"; printf 'v(%s) v(%s) ' "$a" "$b"; done)"
    codes "${spread[@]}"
    for band in ${TRIM_BANDS:-0 1 2 3 4 5 6 7}; do
      band_alters "$band"
      for end in lo hi; do
        if [ "$end" = lo ]; then vc=$vmin; else vc=$vmax; fi
        echo "alter vvc dc = $vc"
        if [ "$end" = hi ]; then guess="\$d_b${band}_lo * 2.5"
        elif [ -n "${previous:-}" ]; then guess="\$d_b${previous}_lo * $(awk -v b="$band" -v p="$previous" 'BEGIN { print 1.1 * (1 + 0.67 * b) / (1 + 0.67 * p) }')"
        else guess=$(awk -v b="$band" 'BEGIN { print 1.5e-9 * (1 + 0.67 * b) }'); fi
        # a 20 ps largest step moved the slope under 0.1% against 5 ps
        launch "b${band}_$end" "$guess" 20p
      done
      previous=$band
    done
    echo ".endc"
    echo ".end"
  } > sweep.sp
  run_deck sweep
  [ "${TRIM_POINT:-1}" = 1 ] || return 0

  # the 800 MHz point in the loop's preset band, vctrl from the inverse delay taken linear in
  # vctrl between the band's ends, then once more by the secant through the slow end
  band=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
  [ -n "$band" ] || { echo "trim_step: no preset band for $corner" >&2; return 1; }
  vc=$(awk -v b="$band" -v t="$target_d" -v lo="$vmin" -v hi="$vmax" '
    $1 == "line" && $2 == "b" b "_lo" { dlo = $4 }
    $1 == "line" && $2 == "b" b "_hi" { dhi = $4 }
    END { if (dlo <= t && dhi >= t) printf "%.4f\n", lo + (1 / t - 1 / dlo) / (1 / dhi - 1 / dlo) * (hi - lo) }' sweep.log)
  [ -n "$vc" ] || { echo "trim_step: band $band does not hold the 800 MHz point at $corner" >&2; return 1; }
  {
    netlist
    echo ".control"
    echo "save v(vctrl) v(xline.l1p) v(xline.l1n) v(xline.l10p) v(xline.l10n) $(for t in "${trims[@]}"; do IFS=: read -r _ a b <<< "$t"; printf 'v(%s) v(%s) ' "$a" "$b"; done)"
    band_alters "$band"
    codes $(for k in $(seq 0 21); do printf '32 '; done)
    echo "alter vvc dc = $vc"
    launch first "$target_d" 5p
    cat <<END
let vnext = $vc + ($target_d - \$d_first) / (\$d_first - $(awk -v b="$band" '$1 == "line" && $2 == "b" b "_hi" { print $4 }' sweep.log)) * ($vc - $vmax)
set vnext = "\$&vnext"
alter vvc dc = \$vnext
echo "point $band \$vnext"
END
    launch cal "\$d_first" 5p
    for set in 0 1 2; do
      codes $(for k in $(seq 0 21); do printf '%d ' $(((22 * set + k) % 64)); done)
      launch "set$set" "\$d_first" 5p
    done
    echo ".endc"
    echo ".end"
  } > point.sp
  run_deck point
}

for corner in $corners; do (one_corner "$corner") & done
failed=0
for job in $(jobs -p); do wait "$job" || failed=1; done
[ "$failed" = 0 ] || exit 1

# tables
ratios=""
for corner in $corners; do
  dir=$root/build/trim_step/$corner
  echo "# $corner: step over d by band and range end (slope of 22 trims at codes 0 to 63)"
  echo "# band end vctrl d_ps step_ps step_over_d_pct"
  awk '
    $1 == "line" { vc[$2] = $3; d[$2] = $4; order[++n] = $2 }
    $1 == "trim" && $4 <= 0 { missing[$2] = 1; print "trim_step: no delay for " $3 " in " $2 > "/dev/stderr" }
    $1 == "trim" { k[$2]++; x = 3 * (k[$2] - 1); sx[$2] += x; sy[$2] += $4; sxx[$2] += x * x; sxy[$2] += x * $4 }
    END {
      for (i = 1; i <= n; i++) {
        c = order[i]; m = k[c]
        if (m != 22 || d[c] <= 0 || missing[c]) { print "trim_step: incomplete condition " c > "/dev/stderr"; bad = 1; continue }
        s = (m * sxy[c] - sx[c] * sy[c]) / (m * sxx[c] - sx[c] * sx[c])
        r = s / d[c]; split(c, p, "_")
        printf "%s %s %.4f %.1f %.3f %.4f\n", substr(p[1], 2), p[2], vc[c], d[c] * 1e12, s * 1e12, 100 * r
        sum += r; cnt++; if (cnt == 1 || r < lo) lo = r; if (cnt == 1 || r > hi) hi = r
      }
      if (cnt) printf "step_over_d_mean_pct = %.4f\nstep_over_d_spread_pct = %.2f to %.2f\n", 100 * sum / cnt, 100 * (lo / (sum / cnt) - 1), 100 * (hi / (sum / cnt) - 1)
      exit bad
    }' "$dir/sweep.log" | tee "$dir/table.txt"
  ratios="$ratios $(awk 'NF == 6 && $1 ~ /^[0-7]$/ { print $6 }' "$dir/table.txt")"
  [ "${TRIM_POINT:-1}" = 1 ] || continue
  echo "# $corner: every code at the 800 MHz point, each trim's delay less its own offset at code 32"
  awk -v names="$(for t in "${trims[@]}"; do printf '%s ' "${t%%:*}"; done)" '
    BEGIN { n = split(names, nm, " ") }
    $1 == "point" { band = $2; vc = $3 }
    $1 == "line" && $2 == "cal" { d = $4 }
    $1 == "trim" && $4 <= 0 { print "trim_step: no delay for " $3 " in " $2 > "/dev/stderr"; exit 1 }
    $1 == "line" && $4 <= 0 { print "trim_step: no stage delay in " $2 > "/dev/stderr"; exit 1 }
    $1 == "trim" && $2 == "cal" { cal[$3] = $4; sum += $4; m++ }
    $1 == "trim" && $2 ~ /^set/ { s = substr($2, 4); for (i = 1; i <= n; i++) if (nm[i] == $3) code = (22 * s + i - 1) % 64; t[code] = $4 - cal[$3] }
    END {
      mean = sum / m
      for (c = 0; c < 64; c++) if (!(c in t)) { print "trim_step: no code " c > "/dev/stderr"; exit 1 }
      step = (t[63] - t[0]) / 63
      printf "band_800 = %d\nvctrl_800 = %.4f\nd_800_ps = %.1f\nstep_800_ps = %.3f\nstep_over_d_800_pct = %.4f\n", band, vc, d * 1e12, step * 1e12, 100 * step / d
      printf "# code step_ps step_over_mean\n"
      for (c = 0; c < 63; c++) {
        x = (t[c + 1] - t[c]) / step
        printf "%d %.3f %.3f\n", c + 1, (t[c + 1] - t[c]) * 1e12, x
        if (c == 0 || abs(x - 1) > worst) { worst = abs(x - 1); at = c + 1 }
      }
      printf "worst_step_error = %.3f of a step, to code %d\n", worst, at
    }
    function abs(v) { return v < 0 ? -v : v }' "$dir/point.log"
done

echo "# every band, range end and corner above"
echo $ratios | tr ' ' '\n' | awk 'NF { r[++n] = $1; sum += $1 }
  END { m = sum / n; lo = hi = r[1]; for (i = 2; i <= n; i++) { if (r[i] < lo) lo = r[i]; if (r[i] > hi) hi = r[i] }
        printf "step_over_d_mean_pct = %.4f\nstep_over_d_spread_pct = %.2f to %.2f\n", m, 100 * (lo / m - 1), 100 * (hi / m - 1) }'
