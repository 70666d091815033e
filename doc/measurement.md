# Waveform measurements

`build/bin/yanvel-meas` reads the ASCII output of an ngspice transient and prints figures as `name = value` lines. The file is written by `wrdata` with `set wr_singlescale` and `set wr_vecnames`, so it has one header line of vector names starting with `time` and one row of numbers per time point. Column names are matched without regard to case, and a node voltage can be named with or without `v()`. Times on the command line are in seconds and take spice suffixes (`200n`).

Every CMOS signal is cut at `vdd/2`. A crossing becomes an edge only after the signal has gone on to `vdd/10` past the threshold, so a wiggle at mid-rail counts once, and the edge time is interpolated linearly between the two samples around the crossing.

## Commands

| Command | Figures |
|---|---|
| `edges FILE COLUMN --vdd V [--rise\|--fall] [--threshold V]` | edge times in seconds, one per line |
| `lock FILE --a COLUMN --b COLUMN --vdd V [--hold 16] [--to T] [--out FILE]` | `lock_error_ps`, `lock_drift_ps` |
| `ripple FILE --ref COLUMN --vdd V --wave COLUMN:PS_PER_V [--wave ...] [--from T] [--to T]` | `ripple_pp_ps` |
| `phases FILE --vdd V --ph PH1,...,PH10 [--from T] [--to T]` | `stage_gap_ps`, `seam_error_ps`, `launch_gap_ps`, `spacing_error_ps` |
| `trim RUN_A RUN_B --delay-a PS --delay-b PS --target PS --vdd V --ph C0,...,C10 --phb D0,...,D10 --from T --step PS --mid CODE --top CODE` | `spacing_error_ps`, `stage_gap_ps`, `weight_b`, `slope_ps`, `largest_move_ps`, `residual_ps`, `codes`, `code_low`, `code_high`, `largest_offset`, `clipped` |
| `power FILE --vdd V --current COLUMN --ref COLUMN [--from T] [--to T]` | `power_mw` |
| `fout --r PS --d PS [--d PS ...]` | `fout_min_mhz`, `fout_max_mhz` |
| `delay FILE --a COLUMN --b COLUMN --vdd V --from T` | `loop_delay_ps` |
| `bands FILE` | `fout_min_mhz`, `fout_max_mhz`, `overlap_min_pct` |
| `level FILE COLUMN --vdd V --at T` | 0 or 1 |
| `mean FILE COLUMN --from T --to T` | the time average in the column's unit |

The window defaults to the whole record. Only whole reference cycles inside it are used, a cycle running from one rising edge of the reference (or of `ph1`) to the next.

## Definitions

| Figure | Definition |
|---|---|
| `lock_error_ps` | largest `|e|` over the last `hold` cycles, where `e` is a rising edge of `b` less the nearest rising edge of `a` |
| `lock_drift_ps` | largest less smallest `e` over the same cycles |
| `ripple_pp_ps` | largest peak-to-peak, within one reference cycle, of the weighted sum of the `--wave` columns |
| `stage_gap_ps` | mean over the cycles of the mean of the 18 gaps from one phase to the next, rising and falling |
| `spacing_error_ps` | largest distance of one of those gaps from its cycle's mean |
| `launch_gap_ps` | largest distance of the gap from `ph10` rising to `ph1` falling from the cycle's mean |
| `loop_delay_ps` | from the first rising `a` at or after `--from` to the next rising `b`, which is `20 d + r` for one launch in open loop |
| `fout_min_mhz`, `fout_max_mhz` | `10 / (20 d + r)` at the slow end of the slowest band and the fast end of the fastest band; `bands` reads lines of `band fast_ps slow_ps` with the loop delay at both ends of the control range, fastest band first |
| `overlap_min_pct` | least overlap in frequency of two adjacent bands, as a share of the narrower band's span (negative for a gap) |
| `seam_error_ps` | largest distance of the gap from `ph10` falling to the next `ph1` rising from the cycle's mean |
| `power_mw` | `vdd` times the magnitude of the mean supply current over the whole cycles |
| `fout_min_mhz`, `fout_max_mhz` | `10 / (20 d + r)` for the slowest and fastest `d` given |

A `b` edge is paired with an end `a` edge of the record only within half a reference period of it. The `--out` file of `lock` lists every paired cycle as its index, the `b` edge time in ns and `e` in ps. `phases` fails unless each cycle holds exactly one rising and one falling edge of every phase, in the order `ph1` to `ph10` rising and then `ph1` to `ph10` falling. The current of a supply source is negative in ngspice while the source delivers power, so `power` takes its magnitude.

## Trim codes

`trim` reads the same two runs and the same first whole cycle as `spacing`, with the input stage's converter (`C0`, never trimmed) ahead of phases 1 to 10 in `--ph` and `--phb`. Each run gives a rising wave, the rising edge of every `Cj` less that of `C0`, and a falling wave, the rising edge of every `Dj` less that of `D0`, and each edge is mixed at the target delay with the weight `weight_b`. Both waves stay anchored at their untrimmed leading edge, and one slope `g` (`slope_ps`) is chosen for the two of them that makes the largest move `j g - t_j` over phases 1 to 10 least, so that after the moves every one of the twenty gaps equals `g`. The code of an edge is `mid` plus its move in steps of `--step` rounded to the nearest step and clamped to 0 to `top`, and `clipped` counts the clamped codes. `largest_move_ps` is the largest `|j g - t_j|` and `largest_offset` the largest `|code - mid|` before the clamp. `residual_ps` is the largest distance of a gap from the mean gap once the clamped codes are applied with an ideal step, and `codes` lists the rising phases 1 to 10 and then the falling phases 1 to 10. The command fails for fewer than three phases, a step that is not positive, two runs at the same loop delay and a wave whose edges are out of order.

## Failures

The program exits with status 1 and a message on stderr for a file that is missing or empty, a header that does not start with `time` or repeats it, a row with the wrong number of fields, a field that is not a finite number, a time that does not increase, a column that is not in the file, and a window with too few edges or cycles for the figure. It exits with status 2 and prints its usage for an unknown command.

## Tests

`make test` builds `build/bin/yanvel-meas-tests` and runs it on the program. The tests build their own waveforms on an irregular time grid (square waves with known edges, ramps, sines of known peak-to-peak, supply currents of known charge), check each worst-case figure with the worst cycle first and last, and check that every garbled input above fails. Files the tests write go to a temporary folder that is removed afterwards.
