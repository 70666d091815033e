#!/usr/bin/env bash
# the failures found at the crossings of the sign-off corners, each on its own short deck at the
# crossings where it showed, with the cells that sign-off hands over
set -euo pipefail
root=$PWD
run=${SIGNOFF_DIR:-$root/build/crossings_cases}
mkdir -p "$run"
# each run's slot times, from which the bench's core-minutes are read (tools/slot)
export YANVEL_SLOT_TIMES=$run/slot_times.txt

die() { echo "$(basename "$0"): $*" >&2; exit 1; }

all="ss_m40C_1v89 ff_125C_1v71 ss_125C_1v71_rclow ff_m40C_1v89_rchigh"

# deck and crossings of every case; the cheap decks run at all four crossings
cases="range:$all
ref_buf:$all
pulse:$all
preset:$all
window:$all
startup:$all
outpath:ss_125C_1v71_rclow
pfdcp:ss_125C_1v71_rclow"

# cells: sign-off's netlist where it is given, and tools/cells for any cell that it lacks; sign-off
# writes its netlist into the same folder, so this copy takes another name
cells=$run/deck_cells.spice
: > "$cells"
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
  [ -r "$SIGNOFF_NETLIST" ] || die "no cell netlist at $SIGNOFF_NETLIST"
  cat "$SIGNOFF_NETLIST" >> "$cells"
  echo >> "$cells"
fi
for cell in ref_buf phase_conv edge_trim edge_det pulse_comb clk_buf pfd charge_pump ugb share_gen loop_filter \
  vc_window replica_bias delay_cell band_load; do
  grep -Eqi "^\.subckt +$cell( |$)" "$cells" || "$root/tools/cells" "$cell" >> "$cells"
done

# one deck at one crossing in its own folder, through tools/sim, which writes the crossing's header;
# figures go to figures.txt. The runs go side by side, each in a slot of tools/slot, and a failed
# one leaves the file failed in its folder.
simulate() {
  local deck=$1 crossing=$2 folder=$run/$1/$2
  mkdir -p "$folder"
  rm -f "$folder/failed"
  cp "$cells" "$folder/cells.spice"
  : > "$folder/figures.txt"
  # a measure that finds no edge is a missing figure, not a failed simulation
  if ! "$root/tools/sim" "$crossing" "$root/benches/crossings/$deck.sp" "$folder" > "$folder/figures.txt" ||
    grep -v -E '^Error: measure |^ *meas .* failed!$' "$folder/run.log" |
      grep -E -q '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted'; then
    echo "$(basename "$0"): ngspice failed on $deck at $crossing, see $folder/run.log" >&2
    : > "$folder/failed"
  fi
}

# a figure of one run, or nothing
value() { awk -v n="$3" '$1 == n && $2 == "=" { print $3; exit }' "$run/$1/$2/figures.txt" 2> /dev/null || true; }

# the control range of a crossing comes first, for the margins and the detector's held points
crossings_of() { awk -F: -v c="$1" '$1 == c { print $2 }' <<< "$cases"; }
for crossing in $(crossings_of range); do simulate range "$crossing" & done
wait
range_min() { value range "$1" vctrl_min; }
range_max() { value range "$1" vctrl_max; }

for deck in ref_buf pulse preset window startup outpath pfdcp; do
  for crossing in $(crossings_of $deck); do
    if [ $deck = pfdcp ]; then
      mkdir -p "$run/pfdcp/$crossing"
      lo=$(range_min "$crossing"); hi=$(range_max "$crossing")
      [ -n "$lo" ] && [ -n "$hi" ] || {
        echo "$(basename "$0"): no control range at $crossing for pfdcp" >&2; : > "$run/pfdcp/$crossing/failed"; continue; }
      echo ".param vs_first=$lo vs_second=$hi" > "$run/pfdcp/$crossing/points.spice"
    fi
    simulate $deck "$crossing" &
  done
done
wait
failed=0
for deck in range ref_buf pulse preset window startup outpath pfdcp; do
  for crossing in $(crossings_of $deck); do
    [ ! -e "$run/$deck/$crossing/failed" ] || failed=1
  done
done

# figure crossing value, a line a crossing, in a table beside the runs
table=$run/crossings.txt
echo "# figure crossing value" > "$table"
row() { [ -z "$3" ] || echo "$1 $2 $3" >> "$table"; }
margin() { [ -z "$1" ] || [ -z "$2" ] || awk -v v="$1" -v e="$2" 'BEGIN { printf "%.4g\n", 1e3 * (v - e) }'; }
for crossing in $all; do
  row range_min "$crossing" "$(range_min "$crossing")"
  row range_max "$crossing" "$(range_max "$crossing")"
  rise=$(value ref_buf "$crossing" rise_delay_ps); fall=$(value ref_buf "$crossing" fall_delay_ps)
  [ -z "$rise" ] || [ -z "$fall" ] || row ref_buf_delay_ps "$crossing" "$(awk -v r="$rise" -v f="$fall" 'BEGIN { print (r > f) ? r : f }')"
  row edge_pulse_max_ps "$crossing" "$(value pulse "$crossing" edge_pulse_max_ps)"
  row preset_low_margin_mv "$crossing" "$(margin "$(value preset "$crossing" preset_low_v)" "$(range_min "$crossing")")"
  row window_low_margin_mv "$crossing" "$(margin "$(value window "$crossing" low_threshold_v)" "$(range_min "$crossing")")"
  row replica_startup_ns "$crossing" "$(value startup "$crossing" replica_startup_ns)"
  row outpath_clk_rise_ps "$crossing" "$(value outpath "$crossing" outpath_clk_rise_ps)"
  row pfdcp_static_error_ps "$crossing" "$(value pfdcp "$crossing" pfdcp_static_error_ps)"
  row pfd_reset_max_ps "$crossing" "$(value pfdcp "$crossing" pfd_reset_max_ps)"
done
sed 's/^/# /' "$table"

# worst over the crossings of each case, printed only when every crossing of the case gave it
worst() {
  local figure=$1 sense=$2 deck=$3
  awk -v f="$figure" -v s="$sense" -v want="$(crossings_of "$deck" | wc -w)" '
    $1 == f { v = $3 + 0; n++
      if (n == 1 || (s == "max" && v > w) || (s == "min" && v < w) || (s == "abs" && (v < 0 ? -v : v) > (w < 0 ? -w : w))) w = v }
    END { if (n == want) printf "%s = %.6g\n", f, w }' "$table"
}
worst outpath_clk_rise_ps max outpath
worst pfdcp_static_error_ps abs pfdcp
worst pfd_reset_max_ps max pfdcp
worst ref_buf_delay_ps max ref_buf
worst edge_pulse_max_ps max pulse
worst preset_low_margin_mv min preset
worst window_low_margin_mv min window
worst replica_startup_ns max startup

# processor time of every simulation of this run; times is left out of a pipeline, where it
# would count the subshell alone
times > "$run/times.txt"
awk 'END { for (i = 1; i <= 2; i++) { split($i, p, "m"); t += p[1] * 60 + p[2] } printf "cpu_minutes = %.2f\n", t / 60 }' "$run/times.txt"

[ "$failed" -eq 0 ] || die "a simulation failed"
