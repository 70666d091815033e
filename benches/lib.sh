# shared by the sign-off benches: corner, deck assembly, ngspice runs, measurement program

shopt -s inherit_errexit
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
meas=$root/build/bin/yanvel-meas

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

# runs left in the background when a bench stops early (a failed run or measure) are stopped
# with everything that they started
kill_tree() { local c; for c in $(pgrep -P "$1"); do kill_tree "$c"; done; kill "$1" 2> /dev/null || true; }
trap 'for j in $(jobs -p); do kill_tree "$j"; done' EXIT

# the project's programs, built under a lock, since the samples and corners of a bench start
# together and a second make would race the first on the same objects
build() { mkdir -p "$root/build"; flock "$root/build/.make.lock" make -s -C "$root" "$@"; }
build build/bin/yanvel-meas > /dev/null || die "cannot build the measurement program"
[ -r "$SIGNOFF_HEADER" ] || die "no corner header"
[ -r "$SIGNOFF_NETLIST" ] || die "no cell netlist"

# one thread a run, and the same settings as sign-off's own decks; written by a rename, since a
# bench may start a second script in the same folder while its own runs read the file
cat > "$run/.spiceinit.$$" <<END
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
END
mv -f "$run/.spiceinit.$$" "$run/.spiceinit"

# stated control range of this corner: vctrl_min vctrl_max
range=$(awk -v c="$corner" '$1 == c { print $2, $3 }' "$root/benches/control_range.txt")
read -r vctrl_min vctrl_max <<< "$range"
[ -n "${vctrl_max:-}" ] || die "no control range for $corner in benches/control_range.txt"

# cmos edge driver for clock and logic inputs
edge_driver() {
  cat <<END
.subckt drive vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive
END
}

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

# the launcher held in reset until just before the first reference edge, so that the operating
# point has x low and the line empty; it can otherwise settle with x and every phase high,
# where the launcher never clears
launch_reset() { echo "vlaunch_rst launch_rst 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)"; }

# digital input held at a code: name value(0 or 1)
code() { echo "v$1 $1 0 $(awk -v v="$2" -v s="$vdd" 'BEGIN { print v * s }')"; }

# Background jobs whose wait comes long after their end. A shell that forks many short children
# can be given the pid of one of its finished background jobs again (pid_max is 32768 here, and
# the pids wrap within a CI run), and bash then drops that job's status, so that `wait PID` fails
# for a job that succeeded. A job started with `background NAME CMD...` keeps its exit status in
# a file of the run folder instead, and `finished NAME` waits for that file and returns the status.
background() {
  local name=$1
  shift
  rm -f "$run/.job_$name" "$run/.job_$name.part"
  (
    set +e
    (set -e; "$@")
    echo $? > "$run/.job_$name.part"
    mv "$run/.job_$name.part" "$run/.job_$name"
  ) &
  printf -v "job_pid_$name" %s "$!"
}
finished() {
  local name=$1 pid_var=job_pid_$1
  [ -n "${!pid_var:-}" ] || die "no background job $name"
  until [ -e "$run/.job_$name" ]; do
    kill -0 "${!pid_var}" 2> /dev/null || [ -e "$run/.job_$name" ] || die "background job $name ended without a status"
    sleep 1
  done
  return "$(cat "$run/.job_$name")"
}

# run a deck in a slot of the machine's pool (tools/slot); any ngspice error voids the run. Each
# run's slot times go to slot_times.txt in the bench's folder, from which its core-minutes are read.
# usage: spice [--first] DECK, where --first puts the run ahead of every other waiting run; a bench
# whose every run lies on its longest path (the loop bench) sets slot_first instead
spice() {
  local slot=()
  if [ "$1" = --first ]; then slot=(--first); shift; fi
  [ -z "${slot_first:-}" ] || slot=(--first)
  local deck=$1 log=${1%.sp}.log
  check_deck_nodes "$deck"
  YANVEL_SLOT_TIMES=$run/slot_times.txt "$root/tools/slot" "${slot[@]}" ngspice -b "$deck" > "$log" 2>&1 ||
    die "ngspice failed on $deck, see $log"
  if grep -E -q '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted' "$log"; then
    die "ngspice reported an error on $deck, see $log"
  fi
}

# first value of a figure printed as name = value
figure() { awk -v n="$1" '$1 == n && $2 == "=" { print $3; found = 1; exit } END { if (!found) exit 1 }' "$2" ||
  die "no $1 in $2"; }

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

band_codes() { code b0 $(($1 & 1)); code b1 $(($1 >> 1 & 1)); code b2 $(($1 >> 2 & 1)); }

# band bits of an instance's b0 b1 b2 ports, tied to the rails
band_rails() { local k; for k in 0 1 2; do if (($1 >> k & 1)); then printf 'vdd '; else printf '0 '; fi; done; }

# the twenty spacing trims of the clock core and the IP, rising edges of phases 1 to 10 and then
# falling edges, each code's bits from the most significant
trim_edges() { local k; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'tr%d ' $k; done; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'tf%d ' $k; done; }
trim_ports() { local e b; for e in $(trim_edges); do for b in 5 4 3 2 1 0; do printf '%s_%d ' "$e" $b; done; done; }

# every trim's bits tied to the rails at one code, mid-code unless given. The high level is the
# node trim_hi, which the deck drives: ngspice reads a node at the hundredth place or later of an
# instance line that bears a parameter's name, such as vdd, as a node named {vdd}, which nothing
# drives (doc/notes/loop-trim-bits-floating.md).
trim_rails() {
  local code=${1:-32} e b
  for e in $(trim_edges); do for b in 5 4 3 2 1 0; do
    if ((code >> b & 1)); then printf 'trim_hi '; else printf '0 '; fi
  done; done
}

# a source on every trim bit, so that a control block can alter the codes
# usage: trim_codes [CODE...], twenty codes in trim_edges order, mid-code where not given
trim_codes() {
  local codes=("$@") e b k=0 code
  for e in $(trim_edges); do
    code=${codes[k]:-32}
    for b in 5 4 3 2 1 0; do code "${e}_$b" $((code >> b & 1)); done
    k=$((k + 1))
  done
}

# the control lines that set the sources of trim_codes to other codes, a set bit at trim_high
# (the corner's vdd unless set)
# usage: trim_alters CODE..., twenty codes in trim_edges order
trim_alters() {
  local codes=("$@") e b k=0 high
  [ ${#codes[@]} -eq 20 ] || die "trim_alters takes twenty codes, not ${#codes[@]}"
  high=$(awk -v s="${trim_high:-$vdd}" 'BEGIN { print s * 1 }')
  for e in $(trim_edges); do
    for b in 5 4 3 2 1 0; do
      if ((codes[k] >> b & 1)); then echo "alter v${e}_$b dc = $high"; else echo "alter v${e}_$b dc = 0"; fi
    done
    k=$((k + 1))
  done
}

# No instance line of a deck may name a parameter as a node at the hundredth place or later,
# where ngspice takes it for a node {name}, which nothing drives.
# usage: check_deck_nodes DECK
check_deck_nodes() {
  awk '
    FNR == 1 { file++ }
    file < 3 && tolower($1) == ".param" { for (i = 2; i <= NF; i++) { split($i, kv, "="); if (kv[1] != "") param[tolower(kv[1])] = 1 } next }
    file < 3 { next }
    /^\+/ { line = line " " substr($0, 2); next }
    { check(line); line = $0 }
    END { check(line); exit bad }
    function check(l,   n, t, i) {
      if (tolower(substr(l, 1, 1)) != "x") return
      n = split(l, t, " ")
      for (i = 101; i < n; i++) if (t[i] !~ /=/ && tolower(t[i]) in param) {
        print "node " t[i] " at place " i - 1 " of " t[1]; bad = 1
      }
    }' "$SIGNOFF_HEADER" "$1" "$1" >&2 || die "$1 names a parameter as a node where ngspice reads it as {name}"
}

# converter outputs of the ten phases under a hierarchy prefix: the true outputs rise on the
# line's rising edges and the complements on its falling edges
phase_columns() { local k; for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(%sp%d) ' "$1" $k; done; }
# usage: complement_columns PREFIX PREFIX_OF_P10B (p10b is a port of the clock core)
complement_columns() { local k; for k in 1 2 3 4 5 6 7 8 9; do printf 'v(%sp%db) ' "$1" $k; done; printf 'v(%sp10b)' "$2"; }
as_list() { echo $1 | tr ' ' ','; }

# the IP's clock core in the open loop: reference buffer, launcher, line, trims and edge
# detectors, with the detector and the lock window as the loads of a and b, vctrl forced and every
# trim on a source at mid-code; a bench may name its own copy of the core in line_core
# usage: line_netlist B_NET VCTRL PERIOD_NS, first reference edge at 2 ns
line_netlist() {
  cat <<END
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 2n 200p 200p {${3}n/2-200p} ${3}n)
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xrb vdd 0 ref_in ref ref_buf
cwref ref 0 15f
xcore vdd 0 ref en b0 b1 b2 launch_rst vctrl vbp vbn a $1 harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 $(trim_ports) ${line_core:-clock_core}
xpfd vdd 0 a $1 pfd_rst up upb dn dnb pfd
xlw vdd 0 a $1 up dn early late lock_window
vvc vctrl 0 $2
END
  trim_codes
}

# The open loop with only what times the loop delay, for the model's fit: the clock core's
# launcher, replica, line and reference buffer with every tap buffer, and the trims of the
# converters that a record times (a, ph1 and ph10 for the mean stage gap, ph5 into the harmonic
# flop, ph9 into the launcher's reset), at mid-code behind their bias's rc. The trims of ph2 to
# ph4 and ph6 to ph8 are left out, and so is every edge detector, since a detector loads only its
# trims: no record times those phases, and with the edge detectors of ph2 to ph4 and ph6 to ph8
# left out of the former core, D stayed within 0.11% of the whole core. The tap buffers stay,
# because a converter's load reaches the line through its input pair and without them the line
# ran up to 0.3% slower. The detector and the lock window on the buffered a and b load both alike
# (the detector has dummy gates on b), so they are left out too.
# usage: line_fit_netlist B_NET VCTRL PERIOD_NS, first reference edge at 2 ns
line_fit_netlist() {
  local node
  cat <<END
.subckt fit_core vdd vss ref en b0 b1 b2 launch_rst vctrl vbp vbn detector_a detector_b harmonic
xln vdd vss ref ret ph5 launch_rst x xb harmonic launcher
xrep vdd vss en vctrl vbp vbn replica_bias
xline vdd vss x xb vbp vbn b0 b1 b2 a ab
+ p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p1b p2b p3b p4b p5b p6b p7b p8b p9b p10b delay_line
xtb vdd vss vbn vbp b0 b1 b2 vbt vclamp trim_bias
END
  for node in a ab p1 p1b p5 p5b p9 p9b p10 p10b; do
    echo "xt$node vdd vss $node q$node vbt vclamp vdd vss vss vss vss vss edge_trim"
  done
  cat <<END
xta vdd vss a detector_a tap_buffer
xtab vdd vss ab spare_ab tap_buffer
xtp1 vdd vss p1 spare_p1 tap_buffer
xtp1b vdd vss p1b spare_p1b tap_buffer
xtp2 vdd vss p2 spare_p2 tap_buffer
xtp2b vdd vss p2b spare_p2b tap_buffer
xtp3 vdd vss p3 spare_p3 tap_buffer
xtp3b vdd vss p3b spare_p3b tap_buffer
xtp4 vdd vss p4 spare_p4 tap_buffer
xtp4b vdd vss p4b spare_p4b tap_buffer
xtp5 vdd vss p5 ph5 tap_buffer
xtp5b vdd vss p5b spare_p5b tap_buffer
xtp6 vdd vss p6 spare_p6 tap_buffer
xtp6b vdd vss p6b spare_p6b tap_buffer
xtp7 vdd vss p7 spare_p7 tap_buffer
xtp7b vdd vss p7b spare_p7b tap_buffer
xtp8 vdd vss p8 spare_p8 tap_buffer
xtp8b vdd vss p8b spare_p8b tap_buffer
xtp9 vdd vss p9 ret tap_buffer
xtp9b vdd vss p9b spare_p9b tap_buffer
xtp10 vdd vss p10 spare_p10 tap_buffer
xtp10b vdd vss p10b detector_b tap_buffer
cwa detector_a vss 8f
cwb detector_b vss 8f
cwret ret vss 4f
cwph5 ph5 vss 4f
.ends fit_core
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 2n 200p 200p {${3}n/2-200p} ${3}n)
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xrb vdd 0 ref_in ref ref_buf
cwref ref 0 15f
xcore vdd 0 ref en b0 b1 b2 launch_rst vctrl vbp vbn a $1 harmonic fit_core
vvc vctrl 0 $2
END
}

# netlist of the open-loop runs below
core_netlist=line_netlist

# one open-loop run with the detector held in reset
# usage: open_loop NAME BAND VCTRL PERIOD_NS STOP_NS [EXTRA_LINES], first reference edge at 2 ns;
# the largest time step is $tran_step, 20 ps unless the bench sets it
open_loop() {
  local name=$1 band=$2 vc=$3 period=$4 stop=$5 extra=${6:-}
  {
    deck_start "open loop, band $band, vctrl $vc"
    "$core_netlist" p10b "$vc" "$period"
    echo ".option klu noopiter"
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

# Line delay of every listed band at points of the control range, one launch a point, each
# written to delay_BAND_POINT.txt with the converter outputs, on the netlist that $core_netlist
# names (the whole clock core unless the bench sets it).
# One ngspice run holds every point of a deck: each tran starts from its own operating point with
# the line empty and the replica settled at the new vctrl and band, and stops once b has arrived.
# The stop is estimated from the points before it, since the inverse delay is close to linear in
# vctrl, and stretched when b is missing. trtol=1 with a 200 ps largest step puts the loop
# delay within 0.1% of a 20 ps run, at a third of the time points of a 50 ps step.
# usage: delay_table BANDS [POINTS] [NAME], points 0 to 3 (all four unless given), deck NAME.sp
delay_points=4
delay_vctrl() { calc "$vctrl_min + $1 * ($vctrl_max - $vctrl_min) / ($delay_points - 1)"; }
delay_columns="v(a) v(p10b) v(ref) v(harmonic) v(xcore.ph5) $(phase_columns xcore.) $(complement_columns xcore. xcore.)"
delay_table() {
  local points=${2:-0 1 2 3} name=${3:-delay} half band k guess previous="" done_here top
  top=$((delay_points - 1))
  half=$(calc "$vdd / 2")
  {
    deck_start "open-loop line delay across the control range, bands $1, points $points"
    "$core_netlist" p10b "$vctrl_min" 1000
    echo ".option klu noopiter trtol=1 reltol=3e-3"
    code en 1; code pfd_rst 1
    launch_reset
    band_codes 0
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save $delay_columns"
    for band in $1; do
      done_here=" "
      for k in $points; do

        # the stop's estimate: from the band's points before this one in the deck, or from the
        # band before
        if [[ $done_here == *" $((k - 1)) "* && $done_here == *" $((k - 2)) "* ]]; then
          guess="1 / (2 / \$d_${band}_$((k - 1)) - 1 / \$d_${band}_$((k - 2)))"
        elif [[ $done_here == *" $((k - 1)) "* ]]; then guess="\$d_${band}_$((k - 1)) * 1.4"
        elif [[ $done_here == *" 0 "* ]]; then guess="\$d_${band}_0 * (1 + 1.8 * $k / $top)"
        elif [ "$k" = 0 ] && [ -n "$previous" ]; then
          guess="\$d_${previous}_0 * $(calc "(1 + 0.6 * $band) / (1 + 0.6 * $previous)")"
        else guess="$(calc "6e-9 * (1 + $band / 3) * (1 + 1.8 * $k / $top)")"; fi
        cat <<END
alter vvc dc = $(delay_vctrl "$k")
alter vb0 dc = $(calc "($band % 2) * $vdd")
alter vb1 dc = $(calc "(int($band / 2) % 2) * $vdd")
alter vb2 dc = $(calc "int($band / 4) * $vdd")
let stop = 3.5e-9 + 1.1 * $guess
set stop = "\$&stop"
repeat 4
  tran 200p \$stop
  let last = v(p10b)[length(v(p10b)) - 1]
  let arrived = (last gt $half) * (vecmin(v(p10b)) lt $half)
  if arrived gt 0.5
    break
  end
  let longer = \$stop * 1.6
  set stop = "\$&longer"
end
meas tran ta when v(a)=$half rise=1
meas tran tb when v(p10b)=$half rise=1
let delay = tb - ta
set d_${band}_$k = "\$&delay"
wrdata delay_${band}_$k.txt $delay_columns
destroy all
END
        done_here="$done_here$k "
      done
      [[ $done_here != *" 0 "* ]] || previous=$band
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name.sp"
}

# loop delay a -> b of a point of the delay table, ps
table_delay() {
  "$meas" delay "delay_$1_$2.txt" --a 'v(a)' --b 'v(p10b)' --vdd "$vdd" --from 0 > "delay_$1_$2.delay" ||
    die "no loop delay at band $1, vctrl $(delay_vctrl "$2")"
  figure loop_delay_ps "delay_$1_$2.delay"
}

# mean stage gap of a point of the delay table, ps: the launch's 18 phase-to-phase gaps, rising
# on the true converter outputs and falling on the complements, whose own falling edges are slow
table_stage() {
  "$meas" stages "delay_$1_$2.txt" --vdd "$vdd" --from 0 --ph "$(as_list "$(phase_columns xcore.)")" \
    --phb "$(as_list "$(complement_columns xcore. xcore.)")" > "delay_$1_$2.stages"
  figure stage_gap_ps "delay_$1_$2.stages"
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
