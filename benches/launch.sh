#!/usr/bin/env bash
# launcher and line at the minimum-delay preset of every band, at 80 and 40 MHz: the line must
# keep running, so every case counts the rising edges of ph9 over the last reference cycles
set -euo pipefail
. benches/lib.sh
cd "$run"

cycles=6
counted=3
tran_step=50p

# The filter holds vctrl at its minimum-delay preset, as the sequencer leaves it when the
# launcher is released, so the operating point itself sets the level in every band.
# usage: launch_deck NAME PERIOD_NS BANDS
launch_deck() {
  local name=$1 period=$2 bands=$3 band stop start
  stop=$(calc "2 + $cycles * $period")
  start=$(calc "2 + ($cycles - $counted) * $period")
  {
    deck_start "launcher and line at the minimum-delay preset, every band, reference period $period ns"
    line_fit_netlist p10b 0 "$period" | sed '/^vvc /d'
    cat <<END
xlf vdd 0 vs vctrl 0 vdd vdd 0 b0 b1 b2 loop_filter
.option klu noopiter
END
    code en 1
    launch_reset
    band_codes 0
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save v(xcore.ret) v(xcore.ph5) v(xcore.x) v(vctrl) v(ref) v(harmonic)"
    for band in $bands; do
      cat <<END
alter vb0 dc = $(calc "($band % 2) * $vdd")
alter vb1 dc = $(calc "(int($band / 2) % 2) * $vdd")
alter vb2 dc = $(calc "int($band / 4) * $vdd")
tran $tran_step ${stop}n
wrdata ${name}_$band.txt v(xcore.ret) v(xcore.ph5) v(xcore.x) v(vctrl) v(ref) v(harmonic)
END
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
  spice "$name.sp"
  for band in $bands; do
    [ -s "${name}_$band.txt" ] || die "no waveform for band $band in $name"
    awk -v half="$(calc "$vdd / 2")" -v from="${start}e-9" -v b="$band" -v n="$name" '
      NR == 1 { next }
      NR == 2 { was = $2 > half; vc = $5 }
      { now = $2 > half; if (now && !was && $1 >= from) edges++; if ($1 < 2e-9) vc = $5; was = now; rows++ }
      END { if (rows < 10) exit 1; printf "%s %d %.4f %d\n", n, b, vc, edges }' "${name}_$band.txt" >> cases.txt ||
      die "unreadable waveform for band $band in $name"
  done
}

: > cases.txt
# Six decks of about 300 simulated ns each (four bands at 80 MHz, two at 40 MHz) run side by
# side, so the bench ends about when its longest deck does.
decks=("launch_80_low 12.5 0 1 2 3" "launch_80_high 12.5 4 5 6 7" "launch_40_b01 25 0 1"
  "launch_40_b23 25 2 3" "launch_40_b45 25 4 5" "launch_40_b67 25 6 7")
for k in "${!decks[@]}"; do
  read -r name period bands <<< "${decks[$k]}"
  background "deck$k" launch_deck "$name" "$period" "$bands"
done
for k in "${!decks[@]}"; do
  finished "deck$k" || die "the deck ${decks[$k]%% *} failed"
done

echo "# deck band vctrl_v ph9_edges (rising edges of ph9 over the last $counted reference cycles)"
sort -k1,1 -k2,2n cases.txt
[ "$(wc -l < cases.txt)" = 16 ] || die "expected 16 cases, found $(wc -l < cases.txt)"
echo "stopped_cases = $(awk '$4 == 0' cases.txt | wc -l)"
echo "ph9_edges_least = $(awk 'NR == 1 || $4 < m { m = $4 } END { print m }' cases.txt)"
echo "preset_low_v = $(awk 'NR == 1 || $3 < m { m = $3 } END { print m }' cases.txt)"
