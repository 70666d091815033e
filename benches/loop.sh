#!/usr/bin/env bash
# whole transistor loop with the control logic, started short of lock at the fitted lock point
set -euo pipefail
cd "${root:-$PWD}"
. benches/lib.sh
cd "$run"
started=$(date +%s)

model=$root/build/bin/yanvel-model
make -s -C "$root" build/bin/yanvel-model > /dev/null || die "cannot build the model program"

# LOOP_CASE selects a run outside sign-off: floor, square (the delay modulation checks) or 400
run_case=${LOOP_CASE:-signoff}
case $run_case in
  signoff|floor|square) fref_mhz=80 ;;
  400) fref_mhz=40 ;;
  *) die "unknown LOOP_CASE $run_case" ;;
esac
period=$(calc "1000 / $fref_mhz")
start_ps=50
residual_ps=5
hold=16
step_ps=200
response=8

# The start (lock point, gain, pump offset and settling count) comes from the committed fit of
# this corner, so that the transistor runs need not wait for the fresh fit, which the model bench
# holds to the committed one (fit_change) and which the step comparison below reads. Where the
# caller has not made a fresh fit, the reduced fit runs beside the transistor runs at a lower
# priority. Not much lower: the model bench of the same corner waits for the decks that the two
# fits share, and at nice 10 in CI the loop's fit held it up by 10 to 15 minutes.
start_fit=$root/model/fits/$corner.fit
[ -s "$start_fit" ] || die "no committed fit $start_fit"
fit_job=""
if [ -z "${fit:-}" ]; then
  (cd "$root" && nice -n 5 bash benches/fit.sh loop) > fit.out 2>&1 &
  fit_job=$!
  fit=$run/fit.txt
fi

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

# settling: the model's error falls by 1 - beta a cycle, from the start to the residual
settle=$(awk -v b="$start_beta" -v s="$start_ps" -v r="$residual_ps" 'BEGIN {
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

# The fit's delays are single launches from an idle line, and a line that launches every cycle
# runs shorter (by about 190 ps at tt_25C_1v80 and 500 ps at ss_125C_1v71). Five launches at the
# reference rate with vctrl at the fitted lock point give the running delay of the third and
# fourth, and the fit's gain moves the start from there.
tran_step=25p open_loop steady "$band" "$vlock" "$period" "$(calc "2 + 4 * $period + 3")"
"$meas" edges steady.txt 'v(a)' --vdd "$vdd" > steady_a.txt
"$meas" edges steady.txt 'v(p10b)' --vdd "$vdd" > steady_b.txt
steady=""
for k in 2 3; do

  # b of the same launch, which is the first b more than half a period after its a
  steady=$(awk -v k=$k -v h="$(calc "$period / 2")e-9" 'NR == FNR { a[FNR - 1] = $1; next }
    (k in a) && $1 > a[k] + h { printf "%.3f", ($1 - a[k]) * 1e12; found = 1; exit }
    END { exit !found }' steady_a.txt steady_b.txt) || die "no running loop delay for launch $k in steady.txt"
  echo "running_delay_${k}_ps = $steady"
done
running_error=$(calc "$steady - $period * 1000 - $offset_ps")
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
first=6
hold_at=$((first + settle))
hold_end=$((hold_at + hold))
hold_mid=$((hold_at + hold / 2))
step_at=$hold_end
step_last=$((step_at + response - 1))
edge_ns() { calc "2 + $1 * $period"; }
t_end=$(edge_ns $hold_end)
t_step=$(edge_ns $step_at)
t_mid=$(edge_ns $hold_mid)

ref_pwl() {
  awk -v n="$1" -v t="$period" -v at="${2:-1000000}" -v s="$step_ps" -v v="$vdd" 'BEGIN {
    printf "vref refsrc 0 pwl(0 0"
    for (k = 0; k < n; k++) {
      e = 2 + k * t + (k >= at ? s / 1000 : 0)
      printf " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", e, e + 0.2, v, e + t / 2, v, e + t / 2 + 0.2
    }
    print ")"
  }'
}

# the top level with vbp and vbn brought out as ports, so that a bench can hold them; the
# circuit is the yanvel subcircuit line for line
bias_top() {
  awk '
    /^\.subckt yanvel / { on = 1; head = 1; sub(/^\.subckt yanvel /, ".subckt yanvel_bias "); line = $0; next }
    on && head && /^\+/ { print line; line = $0; next }
    on && head { print line " vbp vbn"; head = 0 }
    on && /^\.ends yanvel/ { print ".ends yanvel_bias"; on = 0; found = 1; next }
    on { print }
    END { exit !found }' "$root/circuits/yanvel.spice" || die "no yanvel subcircuit in circuits/yanvel.spice"
}

# the IP, its reference through about 50 ohm of poly and the clock-tree load
ip() {
  cat <<END
vdd vdd 0 {vdd}
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xtop vdd 0 ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl vbp vbn yanvel_bias
cload clk_out 0 0.3p
END
}

phases=$(phase_columns xtop.xcore.)
complements=$(for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(xtop.xcore.p%db) ' $k; done)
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
    cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(vbp) v(vbn) $phases $complements
tran 25p $(calc "$(edge_ns $(($2 - 1))) + 3")n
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
# logic's own levels of these. The logic presets in reset, the replica takes 20 ns to bring vbn up from en and
# kicks vctrl by about 4 mV as it starts, and the pump raises vs by about 14 mV as it is
# enabled (both at tt_25C_1v80), so any of them would spoil the start error of the run.
iverilog -g2012 -o ctrl.vvp -s yanvel_ctrl "$root"/rtl/*.sv 2> iverilog.log || die "iverilog failed, see iverilog.log"

# bench register writes, one an edge from edge 0: band_override, ctrl (run, force, manual) and
# lock_count, so that lock can be declared within the hold
bus_pwl() {
  awk -v t="$period" -v v="$vdd" -v name="$1" -v w0="$2" -v w1="$3" -v w2="$4" -v after="$5" 'BEGIN {
    split(w0 " " w1 " " w2 " " after, level, " ")
    printf "v%s %s 0 pwl(0 %s", name, name, level[1] * v
    for (k = 1; k <= 3; k++) {
      s = 2 + (k - 1) * t + t / 2
      printf " %.4fn %s %.4fn %s", s, level[k] * v, s + 0.1, level[k + 1] * v
    }
    print ")"
  }'
}
bits() { awk -v x="$1" -v b="$2" 'BEGIN { print int(x / 2 ^ b) % 2 }'; }
registers() {
  local b
  bus_pwl reg_we 1 1 1 0
  for b in 2 1 0; do bus_pwl reg_addr$b "$(bits 2 $b)" "$(bits 0 $b)" "$(bits 3 $b)" 0; done
  for b in 7 6 5 4 3 2 1 0; do bus_pwl reg_wdata$b "$(bits "$band" $b)" "$(bits 7 $b)" "$(bits $hold $b)" 0; done
  # reset is asserted by an edge, since a level held from time zero gives Icarus no event and
  # leaves every flop unknown
  echo "vrst_n rst_n 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1n 0 1.1n {vdd})"
  echo "vreg_re reg_re 0 0"
}

closed_vectors="v(ref) v(xtop.a) v(xtop.b) v(vbp) v(vbn) v(vctrl) v(xtop.vs) v(harmonic) v(early) v(late)
+ v(lock) v(cal_fail) v(logic_en) v(logic_pump_en) v(logic_preset) v(logic_presethi) v(logic_pfd_rst) v(launch_rst) i(vdd) $phases $complements"
# usage: closed_deck NAME EDGES STOP_NS STEP_EDGE MID_NS, where the run writes vbp and vbn up to
# MID_NS to NAME_mid.txt (by a rename, so that a reader never sees it half written) and goes on
closed_deck() {
  deck_start "closed loop at $((10 * fref_mhz)) MHz with the control logic, band $band"
  echo ".include $root/benches/cosim/yanvel_ctrl.spice"
  bias_top
  ip
  ref_pwl "$2" "$4"
  code en 1; code pump_en 1; code preset 0; code presethi 0
  echo "vpfd_rst pfd_rst 0 pwl(0 {vdd} $(calc "$(edge_ns 5) - 2")n {vdd} $(calc "$(edge_ns 5) - 1.9")n 0)"
  echo "vlogic vlogic 0 {vdd}"
  cat <<END
xlogic vlogic 0 ref rst_n early late low high harmonic lost reg_we reg_re
+ reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ b2 b1 b0 logic_en logic_pump_en logic_preset logic_presethi logic_pfd_rst launch_rst lock cal_fail yanvel_ctrl_logic
END
  registers

  # the bridges give no level before the logic's first event, so the operating point takes the
  # launcher and detector in reset, as the logic's reset holds them from 0.5 ns
  echo ".ic v(vctrl)=$vstart v(xtop.vs)=$vstart v(launch_rst)=$vdd v(pfd_rst)=$vdd"
  # ngspice drops trtol to 1 wherever there are XSPICE devices, which doubles the run; the
  # logic's flops take their inputs at reference edges, so the default of 7 is kept
  cat <<END
.option klu noopiter xtrtol=7
.control
set wr_singlescale
set wr_vecnames
save $(echo "$closed_vectors" | tr -d '+' | tr '\n' ' ')
stop when time > ${5}n
tran 25p ${3}n
wrdata $1_mid_part.txt v(vbp) v(vbn)
shell mv -f $1_mid_part.txt $1_mid.txt
delete all
resume
wrdata $1.txt $(echo "$closed_vectors" | tr -d '+' | tr '\n' ' ')
.endc
.end
END
}

# One run settles, holds and takes the step. Halfway through the hold it writes the bias so far,
# and the held run and the gain launches start from the mean of that half of the hold while the
# run goes on, so that a corner's critical path is the one closed run (doc/loop.md).
closed_deck closed $((step_last + 1)) "$(calc "$(edge_ns $step_last) + 4")" $step_at "$t_mid" > closed.sp
spice closed.sp &
closed_job=$!
until [ -s closed_mid.txt ]; do
  if ! kill -0 "$closed_job" 2> /dev/null; then
    wait "$closed_job" || die "the closed run failed, see closed.log"
    die "the closed run ended without writing closed_mid.txt"
  fi
  sleep 5
done
echo "mid_hold_minutes = $(calc "($(date +%s) - $started) / 60")"
t_hold=$(edge_ns $hold_at)
first_half=(--from "$(calc "$t_hold - 0.3")e-9" --to "$(calc "$t_mid - 0.3")e-9")
vbp0=$("$meas" mean closed_mid.txt 'v(vbp)' "${first_half[@]}")
vbn0=$("$meas" mean closed_mid.txt 'v(vbn)' "${first_half[@]}")
echo "vbp_held_v = $vbp0"
echo "vbn_held_v = $vbn0"
held held $held_edges "$vbp0" "$vbn0" &
held_job=$!

# the bound: whole-line gain of each bias times its ripple within a cycle, gains from single
# launches with the bias forced 10 mV either side of its held value (half of the twenty passes)
delay_at() { one_launch "$1" "$band" "$vlock" "$period" "vfp vbp 0 $2
vfn vbn 0 $3"; }
dp_hi=$(delay_at gain_p_hi "$(calc "$vbp0 + 0.01")" "$vbn0")
dp_lo=$(delay_at gain_p_lo "$(calc "$vbp0 - 0.01")" "$vbn0")
dn_hi=$(delay_at gain_n_hi "$vbp0" "$(calc "$vbn0 + 0.01")")
dn_lo=$(delay_at gain_n_lo "$vbp0" "$(calc "$vbn0 - 0.01")")
kp=$(calc "($dp_hi - $dp_lo) / 0.02 / 2")
kn=$(calc "($dn_hi - $dn_lo) / 0.02 / 2")
echo "kd_vbp_ps_per_v = $kp"
echo "kd_vbn_ps_per_v = $kn"

wait "$closed_job" || die "the closed run failed, see closed.log"
echo "closed_minutes = $(calc "($(date +%s) - $started) / 60")"

level_at() { "$meas" level closed.txt "$1" --vdd "$vdd" --at "$2"; }
end_of_hold=$(calc "$t_end - 0.3")e-9
[ "$(level_at 'v(launch_rst)' "$(calc "$(edge_ns 3) + 1")e-9")" = 0 ] || die "the logic did not release the launcher on edge 3"
[ "$(level_at 'v(launch_rst)' "$(calc "$(edge_ns 2) + 1")e-9")" = 1 ] || die "the logic released the launcher before edge 3"
[ "$(level_at 'v(logic_en)' "$end_of_hold")" = 1 ] || die "the logic does not enable the bias in manual mode"
[ "$(level_at 'v(logic_pump_en)' "$end_of_hold")" = 1 ] || die "the logic does not enable the pump in manual mode"
[ "$(level_at 'v(logic_pfd_rst)' "$end_of_hold")" = 0 ] || die "the logic holds the detector in reset in manual mode"
[ "$(level_at 'v(logic_preset)' "$end_of_hold")" = 0 ] || die "the logic asks for a preset in manual mode"
[ "$(level_at 'v(logic_presethi)' "$end_of_hold")" = 0 ] || die "the logic asks for a preset in manual mode"
[ "$(level_at 'v(cal_fail)' "$end_of_hold")" = 0 ] || die "the logic reports a calibration failure"

# lock over the hold, and the start as the first compare
lock_args=(closed.txt --a 'v(xtop.a)' --b 'v(xtop.b)' --vdd "$vdd")
"$meas" lock "${lock_args[@]}" --hold $hold --to "$(calc "$t_end - 0.5 * $period")e-9" --out cycles.txt
# the first launch's b, which the detector does not see, follows edge 5
first_b=$(awk 'NR == 2 { print $2 }' cycles.txt)
awk -v b="$first_b" -v lo="$(edge_ns $((first - 1)))" -v hi="$(edge_ns $first)" 'BEGIN { exit !(b > lo && b < hi) }' ||
  die "the first launch's b is at $first_b ns, not after edge $((first - 1))"
lock_mean=$(awk -v n=$hold 'NR > 1 { e[NR] = $3; last = NR } END { for (i = last - n + 1; i <= last; i++) s += e[i]; printf "%.4f", s / n }' cycles.txt)

echo "first_launch_error_ps = $(awk 'NR == 2 { print $3 }' cycles.txt)"
echo "start_error_ps = $(awk 'NR == 3 { print $3 }' cycles.txt)"
echo "start_offset_ps = $(awk -v m="$lock_mean" 'NR == 3 { printf "%.3f", $3 - m }' cycles.txt)"
echo "lock_mean_ps = $lock_mean"
echo "lock_flag = $(level_at 'v(lock)' "$end_of_hold")"
echo "harmonic_hold = $(level_at 'v(harmonic)' "$end_of_hold")"

# figures over the hold window
window=(--from "$(calc "$t_hold - 0.3")e-9" --to "${end_of_hold}")
"$meas" phases closed.txt --vdd "$vdd" "${ph_args[@]}" "${window[@]}" | grep -E '^(seam_error|launch_gap|stage_gap)_ps'
"$meas" power closed.txt --vdd "$vdd" --current 'i(vdd)' --ref 'v(ref)' "${window[@]}"

# delay modulation against the run with the bias held at its mean over the first half of the
# hold; the mean over the whole hold and the held values' offset from it are printed beside it
vbp_mean=$("$meas" mean closed.txt 'v(vbp)' "${window[@]}")
vbn_mean=$("$meas" mean closed.txt 'v(vbn)' "${window[@]}")
echo "vbp_mean_v = $vbp_mean"
echo "vbn_mean_v = $vbn_mean"
echo "held_vbp_offset_uv = $(calc "1e6 * ($vbp0 - $vbp_mean)")"
echo "held_vbn_offset_uv = $(calc "1e6 * ($vbn0 - $vbn_mean)")"
"$meas" ripple closed.txt --ref 'v(ref)' --vdd "$vdd" --wave "v(vbp):$kp" --wave "v(vbn):$kn" "${window[@]}" |
  sed 's/^ripple_pp_ps/bias_ripple_bound_ps/'
wait "$held_job" || die "the held run failed, see held.log"
"$meas" modulation closed.txt held.txt --vdd "$vdd" "${ph_args[@]}" "${window[@]}" "${held_window[@]}"

# reference phase step against the model of the fresh fit, each as its change from its own lock
# error: the transistors' from the mean over the hold, which the step follows
if [ -n "$fit_job" ]; then
  wait "$fit_job" || die "benches/fit.sh loop failed, see $run/fit.out"
  echo "# reduced fit of the preset band took $(figure fit_minutes fit.out) minutes, beside the transistor runs"
fi
[ -s "$fit" ] || die "no fit file $fit"
"$model" lockpoint "$fit" --fref-mhz "$fref_mhz" --band "$band" > lockpoint.txt || die "no lock point in band $band of $fit"
echo "beta = $(figure beta lockpoint.txt)"
model_offset_ps=$(pump_offset_ps "$fit")
"$meas" lock "${lock_args[@]}" --hold 1 --out response.txt > /dev/null
awk -v t="$(calc "$t_step - 0.5 * $period")" 'NR > 1 && $2 > t { print $3 }' response.txt | head -n $response > step_transistors.txt
[ "$(wc -l < step_transistors.txt)" = "$response" ] || die "fewer than $response compares after the step"
"$model" step "$fit" --fref-mhz "$fref_mhz" --band "$band" --step-ps "$step_ps" --cycles $response > step_model.txt
[ "$(wc -l < step_model.txt)" = "$response" ] || die "the model gave no step response"
paste step_transistors.txt step_model.txt | awk -v m="$lock_mean" -v o="$model_offset_ps" -v s="$step_ps" '
  BEGIN { print "cycle transistors_ps model_ps" }
  { t = $1 - m; d = $3 - o; printf "%d %.3f %.3f\n", $2, t, d; x = t - d; if (x < 0) x = -x; if (x > w) w = x }
  END { printf "model_error_pct = %.4f\n", 100 * w / s > "/dev/stderr" }' > step_compare.txt 2> model_error.txt
cat model_error.txt
echo "loop_minutes = $(calc "($(date +%s) - $started) / 60")"
