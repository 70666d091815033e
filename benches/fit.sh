#!/usr/bin/env bash
# block measurements at one corner for the loop model, written to $SIGNOFF_DIR/fit.txt; with the
# argument loop, only the preset band and the records that the loop bench reads
set -euo pipefail
mode=${1:-full}
case $mode in
  full|loop) ;;
  *) echo "usage: bash benches/fit.sh [loop]" >&2; exit 2 ;;
esac
. benches/lib.sh
cd "$run"
started=$(date +%s)
fit=$run/fit.txt
half=$(calc "$vdd / 2")
mid=$(calc "($vctrl_min + $vctrl_max) / 2")
preset=$(awk -v c="$corner" '$1 == c { print $2 }' "$root/benches/loop_presets.txt")
[ -n "$preset" ] || die "no preset band for $corner in benches/loop_presets.txt"
if [ "$mode" = loop ]; then fit_bands=$preset; else fit_bands="0 1 2 3 4 5 6 7"; fi

# every field after the name is a finite number, except the corner's name and the delay form
record() {
  local field
  [ "$1" = corner ] || [ "$1" = delay_form ] || for field in "${@:2}"; do
    [[ $field =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || die "garbled $1 record: ${*:2}"
  done
  echo "$*" >> "$fit"
}

# replica bias with the twelve line stages at rest on vbp and vbn, as in the line
bias_with_line() {
  echo "xrep vdd 0 $1 vctrl vbp vbn replica_bias"
  local k
  for k in $(seq 0 11); do
    echo "xline$k vdd 0 vdd 0 o${k}p o${k}n vbp vbn delay_cell"
  done
}

: > "$fit"
record corner "$corner"
record vdd "$vdd"
record range "$vctrl_min" "$vctrl_max"
record delay_form log_spline
[ "$mode" = full ] || record loop_band "$preset"

# line delay, four points a band (enough for the model's spline of log D, doc/model.md, Fitting
# benches), on the open loop reduced to what times the loop delay. The full fit splits the bands
# into two decks of about the same length, which run beside each other and beside the block decks
# below; the table's records go ahead of theirs once it has ended.
core_netlist=line_fit_netlist
if [ "$mode" = loop ]; then delay_decks=("$fit_bands"); else delay_decks=("0 3 4 7" "1 2 5 6"); fi
for deck in "${!delay_decks[@]}"; do
  background "delay$deck" delay_table "${delay_decks[$deck]}" "" "delay$deck"
done
fit_main=$fit
fit=$run/fit_blocks.txt
: > "$fit"

# The full fit's comparator, lock window and reference monitor decks need nothing that the fit
# measures, so they run beside the delay tables and the block decks, and their sections below
# wait for them.
if [ "$mode" = full ]; then
# Each comparator sees a slow ramp across its own tap, up and then down, so the sense filter's
# lag and the clocked decision cancel in the mean of the two trips.
ramp=0.25
ramp_span=0.04
ramp_ns=$(calc "2 * $ramp_span / $ramp * 1000")
{
  echo "fit: vc_window trip levels"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edge_driver
  cat <<END
vdd vdd 0 {vdd}
vclk clkin 0 pulse(0 {vdd} 3.03n 100p 100p 6.15n 12.5n)
xdclk vdd 0 clkin clk drive
vlow lowsrc 0 0.45
vhigh highsrc 0 0.7
xrl lowsrc vlow_in 0 sky130_fd_pr__res_high_po_0p35 l=2
xrh highsrc vhigh_in 0 sky130_fd_pr__res_high_po_0p35 l=2
xwl vdd 0 clk vlow_in low low_unused vc_window
xwh vdd 0 clk vhigh_in high_unused high vc_window
xlp lowb low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln lowb low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp highb high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhn highb high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.option klu
.control
set wr_singlescale
set wr_vecnames
op
let tl = v(xwl.vlow)
let th = v(xwh.vhigh)
let l0 = tl - $ramp_span
let l1 = tl + $ramp_span
let h0 = th - $ramp_span
let h1 = th + $ramp_span
alter @vlow[pwl] = [ 0 \$&l0 10n \$&l0 $(calc "10 + $ramp_ns")n \$&l1 $(calc "10 + 2 * $ramp_ns")n \$&l0 ]
alter @vhigh[pwl] = [ 0 \$&h0 10n \$&h0 $(calc "10 + $ramp_ns")n \$&h1 $(calc "10 + 2 * $ramp_ns")n \$&h0 ]
echo "tap_point \$&tl \$&th"
tran 20p $(calc "10 + 2 * $ramp_ns")n
wrdata window.txt v(vlow_in) v(vhigh_in) v(low) v(high)
.endc
.end
END
} > window.sp
background window spice window.sp

# The detector with a and b e apart, e stepped by 25 ps from 0 with a first (late) and then
# with b first (early), one compare every 5 ns after an arming compare at 3 ns; a flag is read
# just before the next compare.
steps=25
pair_pwl() {
  awk -v n="$steps" -v first="$1" -v v="$vdd" '
    BEGIN {
      printf "v%s %sin 0 pwl(0 0", first == "a" ? "a" : "b", first == "a" ? "a" : "b"
      printf " 3n 0 3.05n %s 5n %s 5.05n 0", v, v
      for (j = 0; j < 2 * n; j++) {
        e = 25 * (j % n) / 1000
        lead = (j < n) == (first == "a")
        s = 8 + 5 * j + (lead ? 0 : e)
        printf " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", s, s + 0.05, v, s + 2, v, s + 2.05
      }
      print ")"
    }'
}
{
  echo "fit: lock window width"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edge_driver
  echo "vdd vdd 0 {vdd}"
  pair_pwl a
  pair_pwl b
  cat <<END
xda vdd 0 ain a drive
xdb vdd 0 bin b drive
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive
xpfd vdd 0 a b rst up upb dn dnb pfd
xlw vdd 0 a b up dn early late lock_window
xcp vdd 0 0 up upb dn dnb 0 vs idle charge_pump
vvs vs 0 $mid
xbuf vdd 0 vs idle ugb
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
tran 20p $(calc "8 + 10 * $steps")n
wrdata lockwin.txt v(late) v(early)
.endc
.end
END
} > lockwin.sp
background lockwin spice lockwin.sp


# one monitor with the reference stopping high and one with it stopping low, after 40 MHz
{
  echo "fit: ref_monitor lost time"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edge_driver
  cat <<END
vdd vdd 0 {vdd}
vhi hiin 0 pwl(0 0 10n 0 10.1n {vdd} 22.5n {vdd} 22.6n 0 35n 0 35.1n {vdd} 47.5n {vdd} 47.6n 0
+ 60n 0 60.1n {vdd} 72.5n {vdd} 72.6n 0 85n 0 85.1n {vdd})
vlo loin 0 pwl(0 0 10n 0 10.1n {vdd} 22.5n {vdd} 22.6n 0 35n 0 35.1n {vdd} 47.5n {vdd} 47.6n 0
+ 60n 0 60.1n {vdd} 72.5n {vdd} 72.6n 0 85n 0 85.1n {vdd} 97.5n {vdd} 97.6n 0)
xdhi vdd 0 hiin refhi drive
xdlo vdd 0 loin reflo drive
xmhi vdd 0 refhi losthi ref_monitor
xmlo vdd 0 reflo lostlo ref_monitor
xlph losthib losthi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlnh losthib losthi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlpl lostlob lostlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlnl lostlob lostlo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.option klu
.control
set wr_singlescale
set wr_vecnames
tran 50p 320n
wrdata monitor.txt v(refhi) v(reflo) v(losthi) v(lostlo)
.endc
.end
END
} > monitor.sp
background monitor spice monitor.sp
fi

# The block decks below need nothing that another measures, so they all run at once beside the
# delay tables, and their results are read in turn once each has ended.

# pump currents

# The pump has no band input, so one table at three control voltages serves every band. The
# current is taken with up or dn held on, vs held at vctrl (the share equalises them in lock) and
# vbn from the replica at that vctrl. The steady current is what a change of pulse width moves, so
# it sets the loop gain; switching charge goes into the offset below.
{
  echo "fit: charge pump currents at three control voltages"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edge_driver
  cat <<END
vdd vdd 0 {vdd}
vvc vctrl 0 $mid
vvs vs 0 $mid
vup upin 0 0
vupb upbin 0 {vdd}
vdn dnin 0 0
vdnb dnbin 0 {vdd}
xdup vdd 0 upin up drive
xdupb vdd 0 upbin upb drive
xddn vdd 0 dnin dn drive
xddnb vdd 0 dnbin dnb drive
xcp vdd 0 vdd up upb dn dnb vbn vs idle charge_pump
xbuf vdd 0 vs idle ugb
END
  bias_with_line vdd
  echo ".option klu"
  echo ".control"
  for vc in "$vctrl_min" "$mid" "$vctrl_max"; do
    cat <<END
alter vvc dc = $vc
alter vvs dc = $vc
alter vup dc = $vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdd
op
let iup = i(vvs)
set iup = "\$&iup"
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
op
let idn = i(vvs)
echo "pump_point $vc \$iup \$&idn"
destroy all
END
  done
  echo ".endc"
  echo ".end"
} > pump.sp
background pump spice pump.sp

# pump charge against phase error

# The detector, pump, share and filter with their own replica at mid-range and the preset band.
# After an arming compare on one edge, a and b are 250 ps apart each way and then on the same
# edge. Each cycle's net charge into vs, against the error at the pins, gives the two gains and
# the error that nulls the charge, which holds the switching charge. The gains scale the steady
# currents, since the switches' share of a pulse is the same at every point.
# An 8 ps largest step moves the gains and the offset by under 0.1% from a 5 ps run.
{
  echo "fit: detector and pump charge against phase error at the preset band"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  edge_driver
  cat <<END
vdd vdd 0 {vdd}
vref refin 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
va ain 0 pwl(0 0 3n 0 3.05n {vdd} 4.2n {vdd} 4.25n 0
+ 15.5n 0 15.55n {vdd} 21.7n {vdd} 21.75n 0
+ 28.25n 0 28.3n {vdd} 34.2n {vdd} 34.25n 0
+ 40.5n 0 40.55n {vdd} 46.7n {vdd} 46.75n 0)
vb bin 0 pwl(0 0 3n 0 3.05n {vdd} 4.2n {vdd} 4.25n 0
+ 15.75n 0 15.8n {vdd} 20.5n {vdd} 20.55n 0
+ 28n 0 28.05n {vdd} 33n {vdd} 33.05n 0
+ 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0)
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive
xdref vdd 0 refin ref drive
xda vdd 0 ain a drive
xdb vdd 0 bin b drive
vvs vs 0 $mid
xpfd vdd 0 a b rst up upb dn dnb pfd
xcp vdd 0 vdd up upb dn dnb vbn vs idle charge_pump
xbuf vdd 0 vs idle ugb
xsg vdd 0 ref up dn share shareb share_gen
xlf vdd 0 vs vctrl share shareb 0 0 b0 b1 b2 loop_filter
.ic v(vctrl)=$mid
END
  bias_with_line vdd
  band_codes "$preset"
  cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
tran 8p 53n
wrdata offset.txt i(vvs) v(a) v(b)
.endc
.end
END
} > offset.sp
background offset spice offset.sp

# loop filter capacitors

# small-signal current at 1 MHz into vs and vctrl of one filter a band, with the share switch open
{
  echo "fit: loop filter capacitors of every band"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "vdd vdd 0 {vdd}"
  for band in 0 1 2 3 4 5 6 7; do
    echo "vvs$band vs$band 0 dc $mid ac 1"
    echo "vvc$band vc$band 0 dc $mid ac 1"
    echo "xlf$band vdd 0 vs$band vc$band share shareb 0 0 $(band_rails "$band") loop_filter"
  done
  code share 0; code shareb 1
  echo ".control"
  echo "ac lin 1 1meg 1meg"
  for band in 0 1 2 3 4 5 6 7; do
    cat <<END
let cs = -imag(i(vvs$band)) / (2 * pi * 1e6)
let cp = -imag(i(vvc$band)) / (2 * pi * 1e6)
echo "cap_point $band \$&cs \$&cp"
END
  done
  echo ".endc"
  echo ".end"
} > caps.sp
background caps spice caps.sp

# share pulse

# A share generator from its own buffered reference into the filter of each band, with vs 50 mV
# above vctrl. The pulse is read in band 0, and the share left undone at its end in every band.
{
  deck_start "fit: share pulse and its settling in every band"
  echo "vdd vdd 0 {vdd}"
  echo "vref refsrc 0 pulse(0 {vdd} 2n 200p 200p 6.05n 12.5n)"
  ics=""
  for band in 0 1 2 3 4 5 6 7; do
    cat <<END
xrsrc$band refsrc ref_in$band sky130_fd_pr__res_generic_po w=1 l=1
xrb$band vdd 0 ref_in$band ref$band ref_buf
cwref$band ref$band 0 15f
xsg$band vdd 0 ref$band up dn share$band shareb$band share_gen
xlf$band vdd 0 vs$band vc$band share$band shareb$band 0 0 $(band_rails "$band") loop_filter
cwvc$band vc$band 0 10f
END
    ics="$ics v(vs$band)=$(calc "$mid + 0.05") v(vc$band)=$mid"
  done
  echo ".ic$ics"
  code up 0; code dn 0
  echo ".option klu noopiter"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 10p 14.5n"
  columns="v(ref0) v(share0)"
  for band in 0 1 2 3 4 5 6 7; do
    echo "let diff$band = v(vs$band) - v(vc$band)"
    columns="$columns diff$band"
  done
  echo "wrdata share.txt $columns"
  echo ".endc"
  echo ".end"
} > share.sp
background share spice share.sp

# preset settling

# One filter a band under preset low from the top of the range and one under preset high from the
# bottom, share open, both nodes held at the start by the operating point's initial conditions. Each node's time constant is the time to 63% of its move to the level it
# holds at 1.6 us, twice the sequencer's hold; the record is the slower of vs and vctrl and of the
# two directions.
{
  echo "fit: preset settling of every band"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "vdd vdd 0 {vdd}"
  echo "vpre pre 0 pwl(0 0 10n 0 10.1n {vdd})"
  ics=""
  columns=""
  for band in 0 1 2 3 4 5 6 7; do
    echo "xlo$band vdd 0 vslo$band vclo$band 0 vdd pre 0 $(band_rails "$band") loop_filter"
    echo "xhi$band vdd 0 vshi$band vchi$band 0 vdd pre vdd $(band_rails "$band") loop_filter"
    ics="$ics v(vslo$band)=$vctrl_max v(vclo$band)=$vctrl_max v(vshi$band)=$vctrl_min v(vchi$band)=$vctrl_min"
    columns="$columns v(vslo$band) v(vclo$band) v(vshi$band) v(vchi$band)"
  done
  echo ".ic$ics"
  echo ".option klu"
  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "tran 0.5n 1.61u"
  echo "wrdata preset.txt$columns"
  echo ".endc"
  echo ".end"
} > preset.sp
background preset spice preset.sp

# replica settling

# 10 mV step on vctrl through about 300 ohm of poly into the replica and the line at rest, whose
# bias decoupling sets the lag; tau is the time to 63% of the vbn move. The operating point starts
# in gmin stepping, because a plain Newton start overflows a line resistor's expression at
# ss_m40C_1v71.
{
  deck_start "fit: replica bias step response"
  cat <<END
vdd vdd 0 {vdd}
vcset vcsrc 0 pwl(0 $mid 5n $mid 5.05n $(calc "$mid + 0.01"))
xrc vcsrc vctrl 0 sky130_fd_pr__res_high_po_0p69 l=0.3
xrep vdd 0 vdd vctrl vbp vbn replica_bias
xline vdd 0 vdd 0 vbp vbn b0 b1 b2 a ab $(echo p{1..10} p{1..10}b) delay_line
END
  band_codes "$preset"
  cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
tran 10p 60n
wrdata replica.txt v(vbn) v(vctrl)
.endc
.end
END
} > replica.sp
background replica spice replica.sp

# pump currents: results
finished pump || die "the pump run failed, see pump.log"

# up draws charge from vs (lowers vctrl) and dn delivers it; a swapped sign fails
points=$(awk '$1 == "pump_point"' pump.log | wc -l)
[ "$points" = 3 ] || die "pump: $points of 3 points in pump.log"
awk '$1 == "pump_point" { print $2, -$3, $4 }' pump.log > pump.txt
awk '!($2 > 0 && $3 > 0) { exit 1 }' pump.txt || die "pump: up must draw from vs and dn feed it, see pump.txt"
echo "pump_up_ua = $(awk 'NR == 2 { printf "%.3f", $2 * 1e6 }' pump.txt)"
echo "pump_dn_ua = $(awk 'NR == 2 { printf "%.3f", $3 * 1e6 }' pump.txt)"
echo "pump_mismatch_max_pct = $(awk '{ m = 200 * ($2 - $3) / ($2 + $3); if (m < 0) m = -m; if (m > w) w = m }
  END { printf "%.3f", w }' pump.txt)"

# pump charge against phase error: results
finished offset || die "the offset run failed, see offset.log"

# charge (positive into vs) and pin error of the late, early and aligned cycles
: > charge.txt
for cycle in 2 3 4; do
  from=$(calc "(2 + 12.5 * ($cycle - 1)) * 1e-9")
  charge=$(calc "$("$meas" mean offset.txt 'i(vvs)' --from "$from" --to "$(calc "$from + 12.5e-9")") * 12.5e-9")
  t_a=$("$meas" edges offset.txt 'v(a)' --vdd "$vdd" | sed -n "${cycle}p")
  t_b=$("$meas" edges offset.txt 'v(b)' --vdd "$vdd" | sed -n "${cycle}p")
  [ -n "$t_a" ] && [ -n "$t_b" ] || die "offset: no compare in cycle $cycle of offset.txt"
  echo "$cycle $(calc "$t_b - $t_a") $charge" >> charge.txt
done
cat charge.txt

# Q = -Iup (e - e0) above e0 and Idn (e0 - e) below it; the aligned cycle lies on the side its sign gives
gains=$(awk '{ e[$1] = $2; q[$1] = $3 }
  END {
    if (!(q[2] < 0 && q[3] > 0)) exit 1
    if (q[4] > 0) { dn = (q[3] - q[4]) / (e[4] - e[3]); e0 = e[4] + q[4] / dn; up = -q[2] / (e[2] - e0) }
    else { up = (q[4] - q[2]) / (e[2] - e[4]); e0 = e[4] + q[4] / up; dn = q[3] / (e0 - e[3]) }
    if (!(up > 0 && dn > 0)) exit 1
    printf "%.6e %.6e %.6e\n", up, dn, e0 }' charge.txt) ||
  die "pump: the charge does not fall with the phase error, see charge.txt"
read -r i_up i_dn offset <<< "$gains"
read -r steady_up steady_dn <<< "$(awk -v v="$mid" '$1 == v { print $2, $3 }' pump.txt)"
[ -n "${steady_dn:-}" ] || die "no pump current at vctrl $mid"
up_ratio=$(calc "$i_up / $steady_up")
dn_ratio=$(calc "$i_dn / $steady_dn")
awk -v u="$up_ratio" -v d="$dn_ratio" 'BEGIN { exit !(u > 0.25 && u < 4 && d > 0.25 && d < 4) }' ||
  die "pump: pulse gain against steady current is $up_ratio up, $dn_ratio down"
for band in $fit_bands; do
  while read -r vc iup idn; do
    record pump "$band" "$vc" "$(calc "$iup * $up_ratio")" "$(calc "$idn * $dn_ratio")"
  done < pump.txt
done
record pump_offset "$offset"
echo "pump_up_gain_ratio = $up_ratio"
echo "pump_dn_gain_ratio = $dn_ratio"
echo "pump_offset_ps = $(calc "$offset * 1e12")"

# loop filter capacitors: results
finished caps || die "the caps run failed, see caps.log"
[ "$(awk '$1 == "cap_point"' caps.log | wc -l)" = 8 ] || die "caps: not every band in caps.log"
while read -r band cs cp; do
  awk -v s="$cs" -v p="$cp" 'BEGIN { exit !(s > 1e-13 && p > s) }' || die "implausible Cs $cs F, Cp $cp F in band $band"
  record cap "$band" "$cs" "$cp"
  echo "cs_band${band}_pf = $(calc "$cs * 1e12")"
  echo "cp_band${band}_pf = $(calc "$cp * 1e12")"
done <<< "$(awk '$1 == "cap_point" { print $2, $3, $4 }' caps.log)"

# share pulse: results
finished share || die "the share run failed, see share.log"
t_ref=$("$meas" edges share.txt 'v(ref0)' --vdd "$vdd" | sed -n 1p)
t_on=$("$meas" edges share.txt 'v(share0)' --vdd "$vdd" | sed -n 1p)
t_off=$("$meas" edges share.txt 'v(share0)' --vdd "$vdd" --fall | sed -n 1p)
awk -v a="$t_on" -v b="$t_off" 'BEGIN { exit !(b > a) }' || die "share: no whole pulse in share.txt"
delay=$(calc "$t_on - $t_ref")
width=$(calc "$t_off - $t_on")
record share "$delay" "$width"
echo "share_delay_ns = $(calc "$delay * 1e9")"
echo "share_width_ns = $(calc "$width * 1e9")"
worst_residual=0
for band in 0 1 2 3 4 5 6 7; do
  start=$("$meas" mean share.txt "diff$band" --from "$(calc "$t_ref - 0.3e-9")" --to "$t_ref")
  left=$("$meas" mean share.txt "diff$band" --from "$(calc "$t_off - 0.05e-9")" --to "$t_off")
  awk -v s="$start" 'BEGIN { exit !(s > 0.04) }' || die "share: vs did not start 50 mV above vctrl in band $band"
  residual=$(calc "100 * $left / $start")
  echo "share_residual_band${band}_pct = $residual"
  worst_residual=$(awk -v r="$residual" -v w="$worst_residual" 'BEGIN { a = r < 0 ? -r : r; print (a > w ? a : w) }')
done
echo "share_residual_pct = $worst_residual"

# preset settling: results
finished preset || die "the preset run failed, see preset.log"
for band in 0 1 2 3 4 5 6 7; do
  worst=0
  for node in vslo vclo vshi vchi; do
    tau=$(awk -v column="v($node$band)" '
      NR == 1 { for (i = 1; i <= NF; i++) if ($i == column) c = i; next }
      { t[NR] = $1; v[NR] = $c; n = NR }
      END {
        if (!c) exit 1
        for (i = 2; i <= n; i++) if (t[i] >= 10.1e-9) { start = v[i]; from = t[i]; break }
        final = v[n]; move = final - start
        if (move < 0.05 && move > -0.05) exit 1
        for (; i <= n; i++) if ((v[i] - start) / move >= 0.632) {
          f0 = (v[i - 1] - start) / move; f1 = (v[i] - start) / move
          printf "%.6g", t[i - 1] + (t[i] - t[i - 1]) * (0.632 - f0) / (f1 - f0) - from; exit }
        exit 1 }' preset.txt) || die "preset: $node$band did not move to its level, see preset.txt"
    worst=$(awk -v a="$tau" -v b="$worst" 'BEGIN { print (a > b ? a : b) }')
  done
  record preset_settle "$band" "$worst"
  echo "preset_tau_band${band}_ns = $(calc "$worst * 1e9")"
done
preset_low=$("$meas" mean preset.txt 'v(vclo0)' --from 1.5u --to 1.6u)
preset_high=$("$meas" mean preset.txt 'v(vchi0)' --from 1.5u --to 1.6u)
record preset "$preset_low" "$preset_high"
echo "preset_low_v = $preset_low"
echo "preset_high_v = $preset_high"

# replica settling: results
finished replica || die "the replica run failed, see replica.log"
before=$("$meas" mean replica.txt 'v(vbn)' --from 3n --to 5n)
after=$("$meas" mean replica.txt 'v(vbn)' --from 50n --to 58n)
awk -v a="$before" -v b="$after" 'BEGIN { d = b - a; exit !(d > 1e-4 || d < -1e-4) }' ||
  die "replica: vbn did not move with vctrl"
tau=$(awk -v a="$before" -v b="$after" '
  NR == 1 { next }
  $1 > 5.025e-9 && (($2 - a) / (b - a)) >= 0.632 { printf "%.6g", $1 - 5.025e-9; found = 1; exit }
  END { if (!found) exit 1 }' replica.txt) || die "replica: vbn never reached 63% of its move"
record replica "$tau"
echo "replica_tau_ns = $(calc "$tau * 1e9")"

# delay records
for deck in "${!delay_decks[@]}"; do
  finished "delay$deck" || die "the delay table failed, see the logs of its decks ($run/delay*.log)"
done
blocks=$fit
fit=$fit_main

# D from the written waves; r at the fast end from the launch's mean stage gap
lines_fast=""
for band in $fit_bands; do
  for k in $(seq 0 $((delay_points - 1))); do
    vc=$(delay_vctrl "$k")
    [ -s "delay_${band}_$k.txt" ] || die "no waves for band $band at vctrl $vc"
    loop=$(table_delay "$band" "$k")
    record delay "$band" "$vc" "$(calc "$loop * 1e-12")"
    if [ "$k" = 0 ]; then
      stage=$(table_stage "$band" "$k")
      r=$(calc "$loop - 20 * $stage")
      record reset_path "$band" "$(calc "$r * 1e-12")"
      echo "r_band${band}_ps = $r"
      lines_fast="$lines_fast$band $loop $stage"$'\n'
    fi
  done
done
awk '$1 == "delay"' "$fit" | awk '
  { if ($2 == b && $4 <= d) bad = 1; b = $2; d = $4 }
  END { exit bad }' || die "the loop delay does not grow with vctrl in every band"
read -r _ loop0 stage0 <<< "$(echo "$lines_fast" | sed -n 1p)"
echo "d_fast_ps = $stage0"
echo "loop_delay_fast_ns = $(calc "$loop0 / 1000")"
echo "loop_delay_slow_ns = $(awk '$1 == "delay" { d = $4 } END { printf "%.4f", d * 1e9 }' "$fit")"

cat "$blocks" >> "$fit"

if [ "$mode" = loop ]; then
  echo "fit_minutes = $(calc "($(date +%s) - $started) / 60")"
  exit 0
fi

# harmonic threshold

# The flag is ph5 taken on the next reference edge, so it reads 1 once the period is shorter
# than the time from the reference edge to ph5 falling. That time is read at every point, and
# two short runs at the fastest point check the flop's own decision 4% either side of it.
shares=""
for band in $fit_bands; do
  for k in $(seq 0 $((delay_points - 1))); do
    name=delay_${band}_$k
    t_ref=$("$meas" edges "$name.txt" 'v(ref)' --vdd "$vdd" | sed -n 1p)
    t_fall=$("$meas" edges "$name.txt" 'v(xcore.ph5)' --vdd "$vdd" --fall | sed -n 1p)
    loop=$(figure loop_delay_ps "$name.delay")
    shares="$shares $(calc "$loop * 1e-12 / ($t_fall - $t_ref)")"
  done
done
read -r share_mean share_min share_max <<< "$(echo "$shares" | awk '{
  for (i = 1; i <= NF; i++) { s += $i; if (i == 1 || $i < lo) lo = $i; if (i == 1 || $i > hi) hi = $i }
  printf "%.5f %.5f %.5f", s / NF, lo, hi }')"
record harmonic "$share_mean"
echo "harmonic_share = $share_mean"
echo "harmonic_share_min = $share_min"
echo "harmonic_share_max = $share_max"
t_ref=$("$meas" edges delay_0_0.txt 'v(ref)' --vdd "$vdd" | sed -n 1p)
t_fall=$("$meas" edges delay_0_0.txt 'v(xcore.ph5)' --vdd "$vdd" --fall | sed -n 1p)
threshold_ns=$(calc "($t_fall - $t_ref) * 1e9")
tran_step=50p
for side in long:1.04:0 short:0.96:1; do
  IFS=: read -r label factor expected <<< "$side"
  period=$(calc "$threshold_ns * $factor")
  open_loop "harmonic_$label" 0 "$vctrl_min" "$period" "$(calc "2 + 2 * $period")"
  flag=$("$meas" level "harmonic_$label.txt" 'v(harmonic)' --vdd "$vdd" --at "$(calc "2 + 2 * $period - 0.2")e-9")
  echo "harmonic_$label = $flag"
  [ "$flag" = "$expected" ] || die "harmonic flag $flag at $factor of the ph5 time, expected $expected"
done

# window comparators
finished window || die "the window comparator run failed, see window.log"
read -r tap_low tap_high <<< "$(awk '$1 == "tap_point" { print $2, $3 }' window.log)"
[ -n "${tap_high:-}" ] || die "no comparator taps in window.log"
turn=$(calc "(10 + $ramp_ns) * 1e-9")
# usage: trip RAMP_COLUMN FLAG_COLUMN RISING_RAMP(1|0) FLAG_RISES(1|0)
trip() {
  awk -v column="$1" -v flag="$2" -v h="$half" -v turn="$turn" -v rising="$3" -v up="$4" '
    NR == 1 { for (i = 1; i <= NF; i++) { if ($i == column) c = i; if ($i == flag) f = i }; next }
    NR > 2 && $1 > 10e-9 && (($1 < turn) == rising) && (up ? (p < h && $f >= h) : (p >= h && $f < h)) {
      print $c; found = 1; exit }
    { p = $f }
    END { if (!found) exit 1 }' window.txt
}
low_up=$(trip 'v(vlow_in)' 'v(low)' 1 0) || die "low never cleared on the rising ramp"
low_down=$(trip 'v(vlow_in)' 'v(low)' 0 1) || die "low never set on the falling ramp"
high_up=$(trip 'v(vhigh_in)' 'v(high)' 1 1) || die "high never set on the rising ramp"
high_down=$(trip 'v(vhigh_in)' 'v(high)' 0 0) || die "high never cleared on the falling ramp"
window_low=$(calc "($low_up + $low_down) / 2")
window_high=$(calc "($high_up + $high_down) / 2")
record window "$window_low" "$window_high"
echo "window_low_v = $window_low"
echo "window_high_v = $window_high"
echo "window_low_offset_mv = $(calc "1000 * ($window_low - $tap_low)")"
echo "window_high_offset_mv = $(calc "1000 * ($window_high - $tap_high)")"

# lock window
finished lockwin || die "the lock window run failed, see lockwin.log"
: > lockwin.flags
for j in $(seq 0 $((2 * steps - 1))); do
  e=$((25 * (j % steps)))
  at=$(calc "(8 + 5 * ($j + 1) - 0.1) * 1e-9")
  late=$("$meas" level lockwin.txt 'v(late)' --vdd "$vdd" --at "$at")
  early=$("$meas" level lockwin.txt 'v(early)' --vdd "$vdd" --at "$at")
  if [ "$j" -lt "$steps" ]; then echo "late $e $late $early"; else echo "early $e $early $late"; fi >> lockwin.flags
done
# each side: every step below the window unflagged, every step above it flagged, the other flag quiet
edge_of() {
  awk -v side="$1" '$1 == side {
      if ($4 != 0) bad = 1
      if ($3 == 1 && first == "") first = $2
      if ($3 == 0 && first != "") bad = 1
      if ($3 == 0) last = $2 }
    END { if (bad || first == "" || last == "") exit 1; print (first + last) / 2 }' lockwin.flags
}
# A flag at zero error leaves the record out, and the run fails once the other records are made.
failures=()
if awk '$2 == 0 && ($3 != 0 || $4 != 0) { found = 1 } END { exit !found }' lockwin.flags; then
  failures+=("lock window: a flag is set with a and b on the same edge, see lockwin.flags")
else
  late_ps=$(edge_of late) || die "lock window: late does not switch once over the steps, see lockwin.flags"
  early_ps=$(edge_of early) || die "lock window: early does not switch once over the steps, see lockwin.flags"
  lock_window=$(calc "(($late_ps < $early_ps) ? $late_ps : $early_ps) * 1e-12")
  record lock_window "$lock_window"
  echo "lock_window_late_ps = $late_ps"
  echo "lock_window_early_ps = $early_ps"
fi

# reference monitor
finished monitor || die "the reference monitor run failed, see monitor.log"
stop_high=$("$meas" edges monitor.txt 'v(refhi)' --vdd "$vdd" | tail -1)
stop_low=$("$meas" edges monitor.txt 'v(reflo)' --vdd "$vdd" --fall | tail -1)
lost_high=$("$meas" edges monitor.txt 'v(losthi)' --vdd "$vdd" | tail -1)
lost_low=$("$meas" edges monitor.txt 'v(lostlo)' --vdd "$vdd" | tail -1)
for t in "$lost_high" "$lost_low"; do
  awk -v t="$t" 'BEGIN { exit !(t > 100e-9) }' || die "ref_monitor: lost rose while the reference ran"
done
lost=$(calc "($lost_high - $stop_high + $lost_low - $stop_low) / 2")
record monitor "$lost"
echo "monitor_lost_high_ns = $(calc "($lost_high - $stop_high) * 1e9")"
echo "monitor_lost_low_ns = $(calc "($lost_low - $stop_low) * 1e9")"

echo "fit_minutes = $(calc "($(date +%s) - $started) / 60")"
[ "${#failures[@]}" = 0 ] || die "${failures[@]}"
