# shared by the sign-off benches: corner, deck assembly, ngspice runs, measurement program

shopt -s inherit_errexit
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/yanvel-meas

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

make -s -C "$root" build/bin/yanvel-meas > /dev/null || die "cannot build the measurement program"
[ -r "$SIGNOFF_HEADER" ] || die "no corner header"
[ -r "$SIGNOFF_NETLIST" ] || die "no cell netlist"

# one thread a run, and the same settings as sign-off's own decks
cat > "$run/.spiceinit" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
END

# stated control range of this corner: vctrl_min vctrl_max
range=$(awk -v c="$corner" '$1 == c { print $2, $3 }' "$root/benches/control_range.txt")
read -r vctrl_min vctrl_max <<< "$range"
[ -n "${vctrl_max:-}" ] || die "no control range for $corner in benches/control_range.txt"

# title, kit, cells and the levels above them
deck_start() {
  cat <<END
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/delay_line.spice
.include $root/circuits/yanvel.spice
END
}

# the whole IP with the stated clock-tree load, its reference through about 50 ohm of poly
# usage: top_instance PERIOD_NS FIRST_EDGE_NS
top_instance() {
  cat <<END
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} $2n 200p 200p {$1n/2-200p} $1n)
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xtop vdd 0 ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl yanvel
cload clk_out 0 0.3p
END
}

# the launcher held in reset until just before the first reference edge, so that the operating
# point has x low and the line empty; it can otherwise settle with x and every phase high,
# where the launcher never clears
launch_reset() { echo "vlaunch_rst launch_rst 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)"; }

# digital input held at a code: name value(0 or 1)
code() { echo "v$1 $1 0 $(awk -v v="$2" -v s="$vdd" 'BEGIN { print v * s }')"; }

# run a deck; any ngspice error or a missing output voids the run
spice() {
  local deck=$1 log=${1%.sp}.log
  ngspice -b "$deck" > "$log" 2>&1 || die "ngspice failed on $deck, see $log"
  if grep -E -q '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted' "$log"; then
    die "ngspice reported an error on $deck, see $log"
  fi
}

# first value of a figure printed as name = value
figure() { awk -v n="$1" '$1 == n && $2 == "=" { print $3; found = 1; exit } END { if (!found) exit 1 }' "$2" ||
  die "no $1 in $2"; }

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

band_codes() { code b0 $(($1 & 1)); code b1 $(($1 >> 1 & 1)); code b2 $(($1 >> 2 & 1)); }

# converter outputs of the ten phases under a hierarchy prefix: the true outputs rise on the
# line's rising edges and the complements on its falling edges
phase_columns() { local k; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(%sp%d) ' "$1" $k; done; }
# usage: complement_columns PREFIX PREFIX_OF_P10B (p10b is a port of the clock core)
complement_columns() { local k; for k in 1 2 3 4 5 6 7 8 9; do printf 'v(%sp%db) ' "$1" $k; done; printf 'v(%sp10b)' "$2"; }
as_list() { echo $1 | tr ' ' ','; }

# one open-loop run: reference buffer, launcher, line and edge detectors with the detector and the
# lock window as the loads of a and b, the detector held in reset and vctrl forced
# usage: open_loop NAME BAND VCTRL PERIOD_NS STOP_NS [EXTRA_LINES], first reference edge at 2 ns;
# the largest time step is $tran_step, 20 ps unless the bench sets it
open_loop() {
  local name=$1 band=$2 vc=$3 period=$4 stop=$5 extra=${6:-}
  {
    deck_start "open loop, band $band, vctrl $vc"
    cat <<END
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 2n 200p 200p {${period}n/2-200p} ${period}n)
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xrb vdd 0 ref_in ref ref_buf
cwref ref 0 15f
xcore vdd 0 ref en b0 b1 b2 launch_rst vctrl vbp vbn a p10b harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 clock_core
xpfd vdd 0 a p10b pfd_rst up upb dn dnb pfd
xlw vdd 0 a p10b up dn early late lock_window
vvc vctrl 0 $vc
.option klu noopiter
END
    code en 1; code pfd_rst 1
    launch_reset
    band_codes "$band"
    [ -z "$extra" ] || echo "$extra"
    cat <<END
.control
set wr_singlescale
set wr_vecnames
tran ${tran_step:-20p} ${stop}n
wrdata $name.txt v(a) v(p10b) v(ref) v(harmonic) v(vbp) v(vbn)
+ $(phase_columns xcore.) $(complement_columns xcore. "")
.endc
.end
END
  } > "$name.sp"
  spice "$name.sp"
}

# loop delay a -> b of the first launch, ps, or nothing where its b is not in the run
launch_delay() {
  "$meas" delay "$1.txt" --a 'v(a)' --b 'v(p10b)' --vdd "$vdd" --from 0 > "$1.delay" 2> /dev/null || return 0
  figure loop_delay_ps "$1.delay"
}

# one launch at a band and vctrl, run until its b has arrived: the loop delay in ps
# usage: one_launch NAME BAND VCTRL ESTIMATE_NS [EXTRA_LINES]
one_launch() {
  local name=$1 band=$2 vc=$3 stop delay=""
  stop=$(calc "2 + 1.25 * $4 + 3")
  while true; do
    open_loop "$name" "$band" "$vc" 1000 "$stop" "${5:-}"
    delay=$(launch_delay "$name")
    [ -z "$delay" ] || break
    awk -v s="$stop" 'BEGIN { exit !(s < 150) }' || die "no b within 150 ns at band $band, vctrl $vc"
    stop=$(calc "1.6 * $stop")
  done
  echo "$delay"
}
