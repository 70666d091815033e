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

make -s -C "$root" build/bin/yanvel-meas > /dev/null || die "cannot build the measurement program"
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

# Runs are kept in build/spice under a hash of everything that they read: the deck with this
# run's folder taken out, the contents of every included file less its comment lines (sign-off
# heads each bench's cell netlist with the bench's name), the settings and the ngspice version.
# A bench that runs the same deck as another at the same corner (the line bench's band table and
# the model's delay fit, the loop's and the model's pump and filter records) copies the files
# that the first run wrote, and a bench that comes second waits for the first to end.
# Decks that call the logic through d_cosim read a compiled file, so they always run.
spice_cache=$root/build/spice
ngspice_version=$(ngspice -v 2>&1 | grep -m1 -o 'ngspice-[0-9][0-9a-z.+-]*') || die "cannot run ngspice"

deck_key() {
  local deck=$1 path files=()
  while read -r path; do
    [ -r "$path" ] || path=$run/$path
    [ -r "$path" ] || die "$deck includes $path, which cannot be read"
    files+=("$path")
  done < <(awk 'tolower($1) == ".include" { print $2 }' "$deck")
  {
    echo "$ngspice_version"
    cat "$run/.spiceinit"
    sed "s#$run/##g; s#$run#.#g; s#$root/##g" "$deck"
    reachable_netlist "$deck" "${files[@]}"
  } | sha256sum | cut -c1-32
}

# What a deck reads of its included netlists: every line outside a subcircuit, and the
# subcircuits that its instances reach, each once and in name order, less comment lines. A change
# to a cell that a deck does not instantiate leaves the deck's key alone, so a fault's run (a
# patched copy of the project and its build) simulates again only the decks that reach the cell.
# usage: reachable_netlist DECK FILE...
reachable_netlist() {
  awk -v deck="$1" '
    function take(text,   low, n, w, i, name) {
      low = tolower(text); n = split(low, w, /[ \t]+/)
      if (w[1] == ".subckt") { current = w[2]; body[current] = body[current] text "\n"; return }
      if (w[1] == ".ends") { if (current != "") body[current] = body[current] text "\n"; current = ""; return }
      if (substr(w[1], 1, 1) == "x") {
        name = ""
        for (i = n; i > 1; i--) if (w[i] !~ /=/ && w[i] != "") { name = w[i]; break }
        if (current != "") uses[current] = uses[current] " " name
        else roots = roots " " name
      }
      if (current != "") body[current] = body[current] text "\n"
      else if (FILENAME != deck) top = top text "\n"
    }
    FNR == 1 && pending != "" { take(pending); pending = "" }
    FNR == 1 { current = "" }
    /^[ \t]*(\*|$)/ { next }
    /^\+/ { pending = pending " " $0; next }
    { if (pending != "") take(pending); pending = $0 }
    END {
      if (pending != "") take(pending)
      printf "%s", top
      n = split(roots, queue, " ")
      for (i = 1; i <= n; i++) {
        name = queue[i]
        if (name in seen) continue
        seen[name] = 1
        if (!(name in body)) continue
        m = split(uses[name], more, " ")
        for (j = 1; j <= m; j++) queue[++n] = more[j]
      }
      count = 0
      for (name in seen) if (name in body) list[++count] = name
      for (i = 2; i <= count; i++) for (j = i; j > 1 && list[j - 1] > list[j]; j--) {
        t = list[j]; list[j] = list[j - 1]; list[j - 1] = t }
      for (i = 1; i <= count; i++) printf "%s", body[list[i]]
    }' "$@"
}

run_spice() {
  local deck=$1 log=${1%.sp}.log
  ngspice -b "$deck" > "$log" 2>&1 || die "ngspice failed on $deck, see $log"
  if grep -E -q '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted' "$log"; then
    die "ngspice reported an error on $deck, see $log"
  fi
}

# run a deck; any ngspice error or a missing output voids the run. A kept run holds the deck's
# log and the files that its wrdata lines name, and nothing else: other decks of the same bench
# may be writing into the same folder while it runs.
spice() {
  local deck=$1 key kept name lockfd log
  if grep -q -i 'd_cosim' "$deck" $(awk 'tolower($1) == ".include" { print $2 }' "$deck"); then
    run_spice "$deck"
    return
  fi
  key=$(deck_key "$deck")
  kept=$spice_cache/$key
  log=$(basename "${deck%.sp}.log")
  mkdir -p "$spice_cache"
  exec {lockfd}> "$kept.lock"
  flock "$lockfd"
  if [ -f "$kept/files" ]; then
    while read -r name; do cp -p "$kept/$name" "$run/$name"; done < "$kept/files"
    echo "$deck: copied from the run kept under $key" >&2
  else
    run_spice "$deck"
    rm -rf "$kept.new"
    mkdir "$kept.new"
    { echo "$log"; awk 'tolower($1) == "wrdata" { print $2 }' "$deck"; } | sort -u > "$kept.new/files"
    while read -r name; do
      [ -f "$run/$name" ] || die "$deck names $name, which the run did not write"
      cp -p "$run/$name" "$kept.new/$name"
    done < "$kept.new/files"
    mv "$kept.new" "$kept"
  fi
  exec {lockfd}>&-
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

# the IP's clock core in the open loop: reference buffer, launcher, line and edge detectors, with
# the detector and the lock window as the loads of a and b, and vctrl forced; a bench may name
# its own copy of the core in line_core
# usage: line_netlist B_NET VCTRL PERIOD_NS, first reference edge at 2 ns
line_netlist() {
  cat <<END
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} 2n 200p 200p {${3}n/2-200p} ${3}n)
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xrb vdd 0 ref_in ref ref_buf
cwref ref 0 15f
xcore vdd 0 ref en b0 b1 b2 launch_rst vctrl vbp vbn a $1 harmonic
+ s0 s1 s2 s3 s4 r0 r1 r2 r3 r4 ${line_core:-clock_core}
xpfd vdd 0 a $1 pfd_rst up upb dn dnb pfd
xlw vdd 0 a $1 up dn early late lock_window
vvc vctrl 0 $2
END
}

# one open-loop run with the detector held in reset
# usage: open_loop NAME BAND VCTRL PERIOD_NS STOP_NS [EXTRA_LINES], first reference edge at 2 ns;
# the largest time step is $tran_step, 20 ps unless the bench sets it
open_loop() {
  local name=$1 band=$2 vc=$3 period=$4 stop=$5 extra=${6:-}
  {
    deck_start "open loop, band $band, vctrl $vc"
    line_netlist p10b "$vc" "$period"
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
# written to delay_BAND_POINT.txt with the converter outputs. The line bench runs the two ends of
# every band, and the model's fit runs the same deck, so its ends are simulated once a corner,
# and a second deck for the two inner points.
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
  local points=${2:-0 1 2 3} name=${3:-delay} half band k guess previous="" done_here top d0 d3
  top=$((delay_points - 1))
  half=$(calc "$vdd / 2")
  {
    deck_start "open-loop line delay across the control range, bands $1, points $points"
    line_netlist p10b "$vctrl_min" 1000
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

        # the stop's estimate: from the band's points before this one in the deck, from the
        # band's two ends where an earlier deck has run them, or from the band before
        if [[ $done_here == *" $((k - 1)) "* && $done_here == *" $((k - 2)) "* ]]; then
          guess="1 / (2 / \$d_${band}_$((k - 1)) - 1 / \$d_${band}_$((k - 2)))"
        elif [[ $done_here == *" $((k - 1)) "* ]]; then guess="\$d_${band}_$((k - 1)) * 1.4"
        elif [[ $done_here == *" 0 "* ]]; then guess="\$d_${band}_0 * (1 + 1.8 * $k / $top)"
        elif [ "$k" -gt 0 ] && [ "$k" -lt "$top" ] && [ -s "delay_${band}_0.delay" ] &&
          [ -s "delay_${band}_$top.delay" ]; then
          d0=$(figure loop_delay_ps "delay_${band}_0.delay")
          d3=$(figure loop_delay_ps "delay_${band}_$top.delay")
          guess=$(calc "1e-12 / (1 / $d0 + $k * (1 / $d3 - 1 / $d0) / $top)")
        elif [ "$k" = 0 ] && [ -n "$previous" ]; then guess="\$d_${previous}_0 * 1.3"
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
