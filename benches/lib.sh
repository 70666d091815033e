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

phase_columns="v(xtop.p1) v(xtop.p2) v(xtop.p3) v(xtop.p4) v(xtop.p5) v(xtop.p6) v(xtop.p7) v(xtop.p8) v(xtop.p9) v(xtop.p10)"
phase_list=$(echo "$phase_columns" | tr ' ' ',')

# one open-loop run: the IP with the pump off, the detector held and vctrl forced
# usage: open_loop NAME BAND VCTRL PERIOD_NS LAUNCHES [EXTRA_LINES]
open_loop() {
  local name=$1 band=$2 vc=$3 period=$4 launches=$5 extra=${6:-}
  {
    deck_start "open loop, band $band, vctrl $vc"
    top_instance "$period" 2
    code en 1; code pump_en 0; code pfd_rst 1; code launch_rst 0; code preset 0; code presethi 0
    band_codes "$band"
    echo "vvc vctrl 0 $vc"
    [ -z "$extra" ] || echo "$extra"
    cat <<END
.control
set wr_singlescale
set wr_vecnames
tran 20p $(calc "2 + ($launches - 0.2) * $period")n
wrdata $name.txt v(xtop.a) v(xtop.p10b) v(ref) v(harmonic) v(xtop.vbp) v(xtop.vbn)
+ $phase_columns
.endc
.end
END
  } > "$name.sp"
  spice "$name.sp"
}

# loop delay a -> b of the launch at the second reference edge, ps
launch_delay() {
  "$meas" delay "$1.txt" --a 'v(xtop.a)' --b 'v(xtop.p10b)' --vdd "$vdd" --from "$(calc "2 + $2 - 0.5")e-9" > "$1.delay"
  figure loop_delay_ps "$1.delay"
}
