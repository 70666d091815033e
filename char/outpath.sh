#!/usr/bin/env bash
# output path bench over the sign-off corners, both ends of the output range and three line levels
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/sim/outpath2
mkdir -p "$out"

cases=()
for corner in tt_25C_1v80 ss_125C_1v71 ss_m40C_1v71 ff_m40C_1v89; do
  cases+=("$corner 625p 0.8" "$corner 1250p 0.8" "$corner 625p 0.4" "$corner 625p 1.2")
done

# rusage gives the transient cpu time, reported per simulated ns (60 stage delays plus 3 ns)
run_case() {
  local corner=$1 d=$2 vc=$3
  local name=${corner}_${d}_${vc}
  mkdir -p "$out/$name"
  sed -e "s/^\.param d=625p vc=0.8/.param d=$d vc=$vc/" -e 's/^\.endc/rusage all\n.endc/' \
    "$root/benches/blocks/outpath_tb.sp" > "$out/$name/deck.sp"
  "$root/tools/sim" "$corner" "$out/$name/deck.sp" "$out/$name" > "$out/$name/figures.txt"
  awk -v d="${d%p}" '/Transient analysis time/ {printf "cpu_s_per_ns = %.3f\n", $NF / (60 * d / 1000 + 3)}' \
    "$out/$name/run.log" >> "$out/$name/figures.txt"
}

# two ngspice runs at a time
for ((i = 0; i < ${#cases[@]}; i += 2)); do
  run_case ${cases[i]} &
  if ((i + 1 < ${#cases[@]})); then run_case ${cases[i + 1]} & fi
  wait
done

for c in "${cases[@]}"; do
  set -- $c
  printf '%s d=%s vc=%s ' "$1" "$2" "$3"
  awk '{printf "%s=%s ", $1, $3}' "$out/${1}_${2}_${3}/figures.txt"
  echo
done
