# shared by the benches of the whole transistor loop with the control logic through d_cosim; they
# set period (ns) before calling these

# reference edges are numbered from 0 at 2 ns
edge_ns() { calc "2 + $1 * $period"; }

# the reference source, EDGES edges, from STEP_EDGE on step_ps later (no step unless given)
# usage: ref_pwl EDGES [STEP_EDGE]
ref_pwl() {
  awk -v n="$1" -v t="$period" -v at="${2:-1000000}" -v s="${step_ps:-0}" -v v="$vdd" 'BEGIN {
    printf "vref refsrc 0 pwl(0 0"
    for (k = 0; k < n; k++) {
      e = 2 + k * t + (k >= at ? s / 1000 : 0)
      printf " %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", e, e + 0.2, v, e + t / 2, v, e + t / 2 + 0.2
    }
    print ")"
  }'
}

# the top level with vbp and vbn brought out as ports, so that a bench can hold them; the
# circuit is the yanvel subcircuit line for line, with the clock core named in core_cell
bias_top() {
  awk -v core="${core_cell:-clock_core}" '
    $NF == "clock_core" { $NF = core }
    /^\.subckt yanvel / { on = 1; head = 1; sub(/^\.subckt yanvel /, ".subckt yanvel_bias "); line = $0; next }
    on && head && /^\+/ { print line; line = $0; next }
    on && head { print line " vbp vbn"; head = 0 }
    on && /^\.ends yanvel/ { print ".ends yanvel_bias"; on = 0; found = 1; next }
    on { print }
    END { exit !found }' "$root/circuits/yanvel.spice" || die "no yanvel subcircuit in circuits/yanvel.spice"
}

# the IP, its reference through about 50 ohm of poly and the clock-tree load, with the trims at
# mid-code: the logic's trim outputs are not bridged into the deck, and at reset they are mid-code;
# trim_hi stands for the registers' high level on the trims' bits
ip() {
  cat <<END
vdd vdd 0 {vdd}
vtrim trim_hi 0 {vdd}
xrsrc refsrc ref_in sky130_fd_pr__res_generic_po w=1 l=1
xtop vdd 0 ref_in en b0 b1 b2 pump_en pfd_rst launch_rst preset presethi
+ clk_out ref lost harmonic low high early late vctrl $(trim_rails) vbp vbn yanvel_bias
cload clk_out 0 0.3p
END
}

phases=$(phase_columns xtop.xcore.)
complements=$(for k in 1 2 3 4 5 6 7 8 9 10; do printf 'v(xtop.xcore.p%db) ' $k; done)

# the logic for d_cosim, into ctrl.vvp of the run folder
compile_logic() {
  iverilog -g2012 -o ctrl.vvp -s yanvel_ctrl_cosim "$root"/rtl/*.sv "$root"/benches/cosim/yanvel_ctrl_cosim.sv \
    2> iverilog.log || die "iverilog failed, see iverilog.log"
}

# one bus input: its level on each write's edge, then its level after the writes
# usage: bus_pwl NAME LEVEL... AFTER
bus_pwl() {
  local name=$1
  shift
  awk -v t="$period" -v v="$vdd" -v name="$name" -v levels="$*" 'BEGIN {
    n = split(levels, level, " ")
    printf "v%s %s 0 pwl(0 %s", name, name, level[1] * v
    for (k = 1; k < n; k++) {
      s = 2 + (k - 1) * t + t / 2
      printf " %.4fn %s %.4fn %s", s, level[k] * v, s + 0.1, level[k + 1] * v
    }
    print ")"
  }'
}
bits() { awk -v x="$1" -v b="$2" 'BEGIN { print int(x / 2 ^ b) % 2 }'; }
# bit B of the address (a) or data (d) of every write
bus_bits() { local write; for write in "${@:3}"; do if [ "$1" = a ]; then bits "${write%:*}" "$2"; else bits "${write#*:}" "$2"; fi; done; }

# register writes on the bus, one an edge from edge 0, and the logic's reset
# usage: registers ADDRESS:DATA...
registers() {
  local write b we=()
  for write in "$@"; do we+=(1); done
  bus_pwl reg_we "${we[@]}" 0
  for b in 4 3 2 1 0; do bus_pwl reg_addr$b $(bus_bits a $b "$@") 0; done
  for b in 7 6 5 4 3 2 1 0; do bus_pwl reg_wdata$b $(bus_bits d $b "$@") 0; done
  # reset is asserted by an edge, since a level held from time zero gives Icarus no event and
  # leaves every flop unknown
  echo "vrst_n rst_n 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1n 0 1.1n {vdd})"
  echo "vreg_re reg_re 0 0"
}

# the control logic on the buffered reference, with the nodes that its outputs drive
# usage: logic_instance B2 B1 B0 EN PUMP_EN PRESET PRESETHI PFD_RST LAUNCH_RST
logic_instance() {
  echo "vlogic vlogic 0 {vdd}"
  cat <<END
xlogic vlogic 0 ref rst_n early late low high harmonic lost reg_we reg_re
+ reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5
+ reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ $* lock cal_fail yanvel_ctrl_logic
END
}

# options and the start of the control block of a closed run, saving VECTORS
# usage: closed_control VECTORS
closed_control() {
  # ngspice drops trtol to 1 wherever there are XSPICE devices, which doubles the run; the
  # logic's flops take their inputs at reference edges, so the default of 7 is kept.
  cat <<END
.option klu noopiter xtrtol=7
.control
set wr_singlescale
set wr_vecnames
save $1
END
}

# the end of a closed run's control block: its time and its vectors in NAME.txt
# usage: closed_end NAME VECTORS
closed_end() {
  cat <<END
rusage time
wrdata $1.txt $2
.endc
.end
END
}

# CPU seconds a simulated ns of a closed run, from its own accounting: usage pace_of NAME STOP_NS
pace_of() {
  awk -v t="$2" '/^Total analysis time/ { s = $NF } END { if (s == "") exit 1; printf "%.3f", s / t }' "$1.log" ||
    die "no analysis time in $1.log"
}

level_at() { "$meas" level "$1" "$2" --vdd "$vdd" --at "$3"; }
