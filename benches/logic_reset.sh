#!/usr/bin/env bash
# control logic reset in Icarus with the reference stopped: prints unknown_outputs = N
# usage: logic_reset.sh [RUN_DIR], by default $SIGNOFF_DIR or build/logic/reset
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/logic/reset}}

die() { echo "logic_reset.sh: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || die "$tool is not installed"
done
sources=("$root"/rtl/*.sv)
[ -r "${sources[0]}" ] || die "no rtl sources"
mkdir -p "$run"

iverilog -g2012 -o "$run/logic_reset.vvp" -s yanvel_ctrl_reset_tb "${sources[@]}" \
  "$root/tests/logic/yanvel_ctrl_reset_tb.sv" > "$run/logic_reset_compile.log" 2>&1 ||
  die "iverilog failed, see $run/logic_reset_compile.log"
vvp -n "$run/logic_reset.vvp" > "$run/logic_reset_run.log" 2>&1 || die "vvp failed, see $run/logic_reset_run.log"

grep -Ex 'unknown_outputs = [0-9]+' "$run/logic_reset_run.log" || die "no unknown_outputs in $run/logic_reset_run.log"
