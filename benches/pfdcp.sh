#!/usr/bin/env bash
# detector, pump and sampled filter at vs held across the stated control range, with vbn from the
# replica at the same control voltage, in band 0 and in band 7, whose plates and share segments
# are the filter's largest. The static error is the net pump charge of a cycle with coincident a
# and b over the pump current, plus the a to b skew at the detector's pins.
set -euo pipefail
. benches/lib.sh
cd "$run"

mid=$(calc "($vctrl_min + $vctrl_max) / 2")
points="$vctrl_min $mid $vctrl_max"
bands="0 7"

# one deck a band and control voltage, run side by side; each holds the whole slice with its own drivers
# usage: pfdcp_deck K VS BAND
pfdcp_deck() {
  local k=$1 v=$2 band=$3
  cat <<END
pfdcp: detector, pump and sampled loop filter at vs $v, band $band
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

END
  edge_driver
  cat <<END

* one detector, pump and filter with its own drivers and its own replica bias, whose loop takes
* its dominant pole from the line's load on vbn: twelve stages at rest and the line's four
* decoupling plates, without which the replica rings and its input returns charge into vs
.subckt slice vdd vss refin ain bin rst vs vctrl idle a b up dn share b0 b1 b2
xdref vdd vss refin ref drive
xda vdd vss ain a drive
xdb vdd vss bin b drive
xrep vdd vss vdd vs vbp vbn replica_bias
xline0 vdd vss vdd vss o0p o0n vbp vbn delay_cell
xline1 vdd vss vdd vss o1p o1n vbp vbn delay_cell
xline2 vdd vss vdd vss o2p o2n vbp vbn delay_cell
xline3 vdd vss vdd vss o3p o3n vbp vbn delay_cell
xline4 vdd vss vdd vss o4p o4n vbp vbn delay_cell
xline5 vdd vss vdd vss o5p o5n vbp vbn delay_cell
xline6 vdd vss vdd vss o6p o6n vbp vbn delay_cell
xline7 vdd vss vdd vss o7p o7n vbp vbn delay_cell
xline8 vdd vss vdd vss o8p o8n vbp vbn delay_cell
xline9 vdd vss vdd vss o9p o9n vbp vbn delay_cell
xline10 vdd vss vdd vss o10p o10n vbp vbn delay_cell
xline11 vdd vss vdd vss o11p o11n vbp vbn delay_cell
xdvbn1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbn4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xpfd vdd vss a b rst up upb dn dnb pfd
xcp vdd vss vdd up upb dn dnb vbn vs idle charge_pump
xbuf vdd vss vs idle ugb
xsg vdd vss ref up dn share shareb share_gen
xlf vdd vss vs vctrl share shareb vss vss b0 b1 b2 loop_filter
.ends slice

vdd vdd 0 {vdd}

* 80 MHz: the first a is narrow and b trails it by 2.5 ns (arming), then b is on a for three
* cycles, 3 ns late in the fifth (dn alone) and 3 ns early in the sixth (up alone)
vref refin 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
va ain 0 pwl(0 0 3n 0 3.05n {vdd} 4.2n {vdd} 4.25n 0
+ 15.5n 0 15.55n {vdd} 21.7n {vdd} 21.75n 0
+ 28n 0 28.05n {vdd} 34.2n {vdd} 34.25n 0
+ 40.5n 0 40.55n {vdd} 46.7n {vdd} 46.75n 0
+ 53n 0 53.05n {vdd} 59.2n {vdd} 59.25n 0
+ 65.5n 0 65.55n {vdd})
vb bin 0 pwl(0 0 5.5n 0 5.55n {vdd} 10.5n {vdd} 10.55n 0
+ 15.5n 0 15.55n {vdd} 20.5n {vdd} 20.55n 0
+ 28n 0 28.05n {vdd} 33n {vdd} 33.05n 0
+ 40.5n 0 40.55n {vdd} 45.5n {vdd} 45.55n 0
+ 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0
+ 62.5n 0 62.55n {vdd})
vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrst vdd 0 rstin rst drive
END
  echo "vs$k vs$k 0 $v"
  echo "x$k vdd 0 refin ain bin rst vs$k vc$k idle$k a$k b$k up$k dn$k sh$k $(band_rails "$band")slice"
  echo ".ic v(vc$k)=$v"
  cat <<END
.option klu noopiter
.control
set wr_singlescale
set wr_vecnames
tran 10p 66n
wrdata pfdcp_$k.txt i(vs$k) v(a$k) v(b$k) v(up$k) v(dn$k) v(sh$k) v(x$k.ref)
.endc
.end
END
}

# a 10 ps largest step moved no slice's static error by more than 0.4 ps against 5 ps at
# tt_25C_1v80, at 0.56 of the run time; 20 ps moved one by 3.4 ps
runs=()
k=1
for band in $bands; do
  for v in $points; do
    pfdcp_deck $k "$v" "$band" > pfdcp_$k.sp
    spice pfdcp_$k.sp &
    runs+=($!)
    k=$((k + 1))
  done
done
for j in "${runs[@]}"; do wait "$j" || die "a pfdcp run failed, see the pfdcp_*.log files"; done

# windows: coincident cycle, dn alone, up alone
worst=0
k=1
for band in $bands; do
  for v in $points; do
    q=$(calc "$("$meas" mean pfdcp_$k.txt "i(vs$k)" --from 39.5n --to 52n) * 12.5e-9")
    i_up=$(calc "-($("$meas" mean pfdcp_$k.txt "i(vs$k)" --from 53.8n --to 55.5n))")
    i_dn=$("$meas" mean pfdcp_$k.txt "i(vs$k)" --from 63.3n --to 65n)
    ta=$("$meas" edges pfdcp_$k.txt "v(a$k)" --vdd "$vdd" | sed -n 4p)
    tb=$("$meas" edges pfdcp_$k.txt "v(b$k)" --vdd "$vdd" | sed -n 4p)
    # a net gain of charge on vs is cancelled in lock by a longer up pulse, and a loss by dn
    i_eff=$(calc "($q > 0) ? $i_up : $i_dn")
    error=$(calc "($q / $i_eff + $tb - $ta) * 1e12")
    echo "band_$k = $band"
    echo "vs_${k}_v = $v"
    echo "up_ua_$k = $(calc "$i_up * 1e6")"
    echo "dn_ua_$k = $(calc "$i_dn * 1e6")"
    echo "error_ps_$k = $error"
    worst=$(awk -v e="$error" -v w="$worst" 'BEGIN { print ((e < 0 ? -e : e) > (w < 0 ? -w : w)) ? e : w }')
    k=$((k + 1))
  done
done
echo "static_error_ps = $(awk -v w="$worst" 'BEGIN { print w < 0 ? -w : w }')"
echo "static_error_signed_ps = $worst"
