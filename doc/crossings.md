# Crossings

The sign-off corners move process, supply, temperature and passives together: slow devices come with high resistor and capacitor values and 1.71 V, fast devices with low values and 1.89 V. The specification's ranges also allow the crossings of those corners, and each block's shortest testbench is run once at four of them, outside CI.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_m40C_1v89 | ss | 1.89 V | -40 C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 C | low |
| ff_m40C_1v89_rchigh | ff | 1.89 V | -40 C | high |

`make crossings` runs the testbenches of `benches/blocks` through `tools/sim` (two at a time unless `JOBS` says otherwise) into `build/crossings/BENCH/CROSSING`, and then holds every figure to the first-cut budget of its block in the architecture's block table. The verdicts are written to `build/crossings/verdicts.txt`, and the target fails while any budget is missed or has no figure. Where a budget depends on the control range, the range is the one that the line testbench finds at the same crossing.

| crossing | control range of the line testbench |
|---|---|
| ss_m40C_1v89 | 0.325 to 0.800 V |
| ff_125C_1v71 | 0.525 to 1.025 V |
| ss_125C_1v71_rclow | 0.425 to 0.900 V |
| ff_m40C_1v89_rchigh | 0.475 to 0.950 V |

## Results

The figures are from the schematic, with the circuits of commit 7b92390, except the vc_window rows, which were run again (`bash benches/crossings.sh run build/crossings vc_window`) with the high threshold that follows the control range and with the testbench's slow ramp over the whole range (doc/notes/vc_window-bench-ramp.md). The earlier high thresholds, 0.753 to 0.769 V, were read on the fast part of the old ramp. A figure that misses its budget is marked "missed".

| block (testbench) | figure | budget | ss_m40C_1v89 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_m40C_1v89_rchigh |
|---|---|---|---|---|---|---|
| ref_buf | rise_delay_ps | at most 150 | 205.7 missed | 247.3 missed | 294.0 missed | 166.4 missed |
| ref_buf | fall_delay_ps | at most 150 | 219.7 missed | 109.5 | 170.9 missed | 153.8 missed |
| ref_buf | edges | 6 | 6 | 6 | 6 | 6 |
| ref_monitor | trip_high_ns | 60 to 150 | 118.7 | 74.0 | 78.0 | 112.9 |
| ref_monitor | trip_low_ns | 60 to 150 | 118.6 | 74.0 | 78.0 | 112.8 |
| ref_monitor | lost_running_v | at most 0.855 | 6.4e-6 | 2.4e-4 | 2.0e-5 | 7.5e-6 |
| launcher | reset_path_ps | at most 200 | 72.0 | 78.8 | 108.1 | 54.5 |
| launcher | harmonic_lock | 0 | 0.0003 | 0.0006 | 0.0004 | 0.0004 |
| launcher | harmonic_slow | 1 | 1.00 | 1.00 | 1.00 | 1.00 |
| delay_cell, band_load (line) | fout_high_mhz | at least 800 | 2287 | 2079 | 1683 | 2876 |
| delay_cell, band_load (line) | fout_low_mhz | at most 400 | 171.1 | 244.9 | 179.2 | 220.2 |
| delay_cell, band_load (line) | overlap_min_pct | at least 10 | 56.9 | 50.7 | 56.0 | 55.1 |
| delay_cell, band_load (line) | d_fast_ns | at most 0.39 at ss | 0.204 | | 0.282 | |
| delay_cell, band_load (line) | d_slow_ns | at least 1.4 at ff | | 2.03 | | 2.26 |
| replica_bias (replica) | rep_error_mv | -10 to 10 | 7.59 | 4.66 | 4.00 | 7.48 |
| replica_bias (replica) | startup_ns | at most 23 | 23.5 missed | 20.4 | 22.6 | 23.5 missed |
| phase_conv, edge_det (phase_conv) | rise_match_ps | -10 to 10 | -0.97 | 0.00 | 0.00 | -0.04 |
| phase_conv, edge_det (phase_conv) | pulse_width_out_ps | 150 to 250 | 249.2 | 236.2 | 174.4 | 260.0 missed |
| phase_conv, edge_det (phase_conv) | pulse_width_outb_ps | 150 to 250 | 249.3 | 236.2 | 174.4 | 260.0 missed |
| pulse_comb, clk_buf (outpath) | pulse_width_min_ps | at least 150 | 241.8 | 235.1 | 150.4 | 259.6 |
| pulse_comb, clk_buf (outpath) | pulse_width_max_ps | at most 250 | 246.7 | 237.8 | 173.8 | 262.1 missed |
| pulse_comb, clk_buf (outpath) | clk_rise_ps | at most 100 | 57.2 | 55.6 | no clock, missed | 45.0 |
| pulse_comb, clk_buf (outpath) | clk_fall_ps | at most 100 | 41.6 | 50.2 | no clock, missed | 35.6 |
| pulse_comb, clk_buf (outpath) | duty_min_pct, duty_max_pct | recorded | 50.0, 50.0 | 50.6, 50.6 | no clock | 50.9, 50.9 |
| pulse_comb, clk_buf (outpath) | period_error_ps | recorded | 0.21 | 0.00 | no clock | 0.01 |
| pfd, share_gen (pfdcp) | reset_up_ps | 100 to 200 | 171.6 | 168.5 | 217.7 missed | 134.6 |
| pfd, share_gen (pfdcp) | reset_dn_ps | 100 to 200 | 171.8 | 168.5 | 217.3 missed | 135.0 |
| pfd, share_gen (pfdcp) | share_width_ns | at least 1 | 2.21 | 2.66 | 3.54 | 1.56 |
| pfd, share_gen (pfdcp) | static_error_ps | -80 to 80 | -39.3 | 55.7 | -86.9 missed | 65.1 |
| charge_pump | mismatch_pct | -5 to 5 over the range | 2.84 | -2.08 | 1.80 | 1.22 |
| ugb | offset_mv | -5 to 5 over the range | 3.78 | 1.23 | 0.41 | 1.38 |
| loop_filter | preset_low_v | at least the range's low end | 0.378 | 0.343 missed | 0.342 missed | 0.378 missed |
| loop_filter | preset_high_v | at most the range's high end | 0.756 | 0.684 | 0.684 | 0.756 |
| loop_filter | leak_na_at_0v4, leak_na_at_1v2 | recorded | -0.60, 0.006 | -4.75, 3.43 | -3.30, 2.73 | -1.01, 0.006 |
| vc_window | low_threshold_v | at least the range's low end | 0.472 | 0.427 missed | 0.427 | 0.472 missed |
| vc_window | high_threshold_v | at most the range's high end | 0.790 | 0.787 | 0.665 | 0.930 |
| vc_window | low_ends, high_ends | at least 0.5 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| lock_window | late_flagged, early_flagged | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| lock_window | late_monotonic, early_monotonic | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| lock_window | late_window_ps, early_window_ps | recorded | 361.3 | 348.2 | 490.3 | 260.1 |

Of the 180 cases judged, 22 are missed or have no figure.

## Failures

No block was changed for these runs. Every miss below is open.

The output path stops working at ss_125C_1v71_rclow. The converters and edge detectors switch, with edge pulses of 150 to 174 ps against 235 to 262 ps at the other crossings, but `clk_out` never crosses mid-rail after the start of the measured reference period, so no edge or duty figure exists there. Its pulse_width_max_ps misses at ff_m40C_1v89_rchigh with 262.1 ps, as does the phase converter testbench's pulse width there (260.0 ps).

At ss_125C_1v71_rclow the detector's reset pulses are 217 ps, and the static phase error of the detector and pump testbench is -86.9 ps, outside the 80 ps that the specification holds at every corner.

The reference buffer is slower than its 150 ps budget at every crossing, up to 294 ps on the rising edge at ss_125C_1v71_rclow.

The loop filter presets its low end to 0.342 to 0.378 V, below the line's control range at ff_125C_1v71, ss_125C_1v71_rclow and ff_m40C_1v89_rchigh. The vc_window low threshold sits below the range at ff_125C_1v71 (0.427 V against 0.525 V) and ff_m40C_1v89_rchigh (0.472 V against 0.475 V), so `low` would not be asserted before the replica loses its swing there.

The replica testbench times start-up only until its window closes at 23.9 ns, so a start-up that has not ended reads just under that value. Its budget is held at 23 ns for that reason. The start-up reads 23.5 ns at ss_m40C_1v89 and ff_m40C_1v89_rchigh.

## Runs

Every case ran to completion, one simulation a core. One run took these times at the four crossings, in the order of the tables above.

| testbench | times, s |
|---|---|
| pfdcp | 479, 427, 450, 462 |
| launcher | 162, 220, 238, 209 |
| vc_window | 356, 360, 357, 349 (rerun with the slow ramp, four at a time) |
| lock_window | 61, 52, 55, 55 |
| outpath | 36, 31, 26, 45 |
| line | 40, 37, 35, 41 |
| replica | 31, 33, 30, 38 |
| loop_filter | 22, 31, 38, 27 |
| ref_monitor | 8, 9, 10, 16 |
| ref_buf, phase_conv, charge_pump, ugb | 1 to 6 each |

## Crossings bench

The sign-off bench `crossings` (`benches/crossings/cases.sh`, `no_corners`) holds each failure above as a row of `signoff/yanvel.toml`, on a short deck of its own under `benches/crossings/`. The bench sets the process, supply, temperature and passives of every crossing itself, through `tools/sim` and `tools/header`, and takes the cells from the netlist that sign-off hands over, so that drawn cells enter once they have layouts. Cells missing from that netlist come from `circuits/`. The decks run one after the other, one ngspice thread each. A case's figure is the worst over its crossings, and it is printed only when every crossing gave it, so a case that cannot be measured fails its row. A failed simulation makes the bench exit non-zero. The figures of every crossing are written to `crossings.txt` in the run folder.

| row | figure | bound | deck | crossings |
|---|---|---|---|---|
| crossing_outpath | outpath_clk_rise_ps | at most 100 | outpath | ss_125C_1v71_rclow |
| crossing_pfdcp | pfdcp_static_error_ps | -80 to 80 | pfdcp | ss_125C_1v71_rclow |
| crossing_pfd_reset | pfd_reset_max_ps | at most 200 | pfdcp | ss_125C_1v71_rclow |
| crossing_ref_buf | ref_buf_delay_ps | at most 150 | ref_buf | all four |
| crossing_pulse_width | edge_pulse_max_ps | at most 250 | pulse | all four |
| crossing_preset_low | preset_low_margin_mv | at least 0 | preset, range | all four |
| crossing_vc_window | window_low_margin_mv | at least 0 | window, range | all four |
| crossing_replica_startup | replica_startup_ns | at most 23 | startup | all four |

The two costly decks (outpath, about 10 s, and pfdcp, about 30 s) run only at the crossing where their case failed. The others take 1 to 9 s a crossing and run at all four, so that a repair which moves a failure to another crossing is still seen.

The decks differ from the block testbenches as follows.

- `outpath` is the output path testbench with only the `clk_out` rise (20 to 80 %) of the third reference period measured. No rise after the start of that period gives no figure.
- `pfdcp` keeps the stimulus of the detector and pump testbench and its measured compare, the third aligned one, and holds two slices at the ends of the crossing's control range instead of three at 0.4, 0.8 and 1.2 V, at a 10 ps step with KLU. It also prints the longest up or dn pulse of the measured compare, because the reset pulses were part of the same failure. An earlier compare does not settle (the note "Crossings bench: start-up window and an unsettled detector slice").
- `ref_buf` and `pulse` are the buffer and converter testbenches cut to the first two edges and the edge detector pulses.
- `preset` reads the low preset of band 7 as an operating point, the level to which the preset settles. Its slowest time constant is 71 ns against the sequencer's 800 ns preset.
- `window` finds the `low` threshold by bisection on held control voltages from 0.2 to 0.8 V, nine steps to 1.2 mV, each run of 30 ns starting from the operating point, so the sense filter has no lag and no ramp direction to cancel.
- `startup` measures start-up against the enabled operating point over 45 ns, at the replica testbench's three control voltages.
- `range` is the dc sweep of the line testbench with the same rule for the ends, without its delay runs.

The short decks were compared with the block testbenches on the circuits of commit 43e7e31, the block testbenches from a run of `make crossings` with `JOBS=1` (30.6 minutes for the whole sweep) and the short decks from the design run below, every run one ngspice thread on a machine shared with other runs.

| deck | crossing | short deck | block testbench | seconds, short and block |
|---|---|---|---|---|
| pfdcp, static error at 0.4, 0.8 and 1.2 V | ss_125C_1v71_rclow | 39.996, -8.916, -51.149 ps | 40.179, -8.782, -51.086 ps | 30 (two slices), 172 |
| pfdcp, reset pulse at 0.8 V | ss_125C_1v71_rclow | 217.7 ps | 217.5 ps | |
| window, low threshold | ss_m40C_1v89 | 0.4725 V | 0.4724 V | 9, 138 |
| window, low threshold | ff_125C_1v71 | 0.4279 V | 0.4273 V | 9, 108 |
| window, low threshold | ss_125C_1v71_rclow | 0.4279 V | 0.4274 V | 9, 109 |
| window, low threshold | ff_m40C_1v89_rchigh | 0.4725 V | 0.4724 V | 9, 103 |
| preset, low preset | every crossing | 0.3745, 0.3382, 0.3373, 0.3751 V | the same to 0.01 mV | under 1, 11 to 38 |
| startup, at 0.45, 0.65 and 0.85 V | ff_125C_1v71 | 20.62, 18.76, 17.02 ns | 20.43, 18.76, 17.02 ns | 8, 19 |
| startup, worst | ss_125C_1v71_rclow | 22.60 ns | 22.56 ns | 8, 19 |
| ref_buf, rise and fall | every crossing | the same to 0.01 ps | | 1, 3 to 4 |
| pulse | every crossing | the same to 0.01 ps | | 2, 2 to 5 |
| range | every crossing | the same ends | | 3, 20 to 29 |

The pfdcp agreement holds within 0.2 ps and the window threshold within its 1.2 mV step. At ss_m40C_1v89 and ff_m40C_1v89_rchigh the replica testbench reads 23.5 ns, which is its window's end, where the start-up deck sees the end of start-up at 27.4 and 25.3 ns. The start-up at 0.45 V reads 0.19 ns longer at ff_125C_1v71 against the operating point than against the level at 24.9 ns, which is still moving.

Figures of `signoff sim signoff/yanvel.toml crossings` on commits 43e7e31 and 33adf4a, the same in both runs, which took 2.5 and 2.7 CPU minutes (`cpu_minutes`):

| figure | ss_m40C_1v89 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_m40C_1v89_rchigh | row |
|---|---|---|---|---|---|
| control range, V | 0.325 to 0.800 | 0.525 to 1.025 | 0.425 to 0.900 | 0.475 to 0.950 | |
| outpath_clk_rise_ps | | | no clock | | missed |
| pfdcp_static_error_ps | | | 37.5 at 0.425 V, -31.5 at 0.900 V | | met |
| pfd_reset_max_ps | | | 221.1 | | missed |
| ref_buf_delay_ps | 219.7 | 247.3 | 294.0 | 166.4 | missed |
| edge_pulse_max_ps | 249.3 | 236.2 | 174.4 | 260.0 | missed |
| preset_low_margin_mv | 49.5 | -186.8 | -87.7 | -99.9 | missed |
| window_low_margin_mv | 147.5 | -97.1 | 2.9 | -2.5 | missed |
| replica_startup_ns | 27.4 | 20.6 | 22.6 | 25.3 | missed |

At ss_125C_1v71_rclow `clk_out` toggles only in the first 7 ns, from the operating point, and then stays low while the combiner output reaches about 0.35 V. The static phase error there is within 80 ps on these circuits, also in the detector and pump testbench (-51.1 ps at 1.2 V), against the -86.9 ps recorded above on commit 7b92390, but the reset pulses still exceed 200 ps.

The whole sweep (`make crossings`, `JOBS=1`) was run again on commit 43e7e31 and missed 21 budgets: the seven failures above, with the pfdcp static error now within 80 ps at every crossing (-22.9, 64.5, -51.1 and 30.1 ps) and the preset levels of the gated divider (0.338 to 0.375 V). The lock window testbench now prints `zero_error_flag` and `wrong_side_flag` (both must be 0) and a window of -1 ps for a side that is never flagged, so the sweep holds those and a window of at least 0 in place of the former `late_flagged` and `early_flagged`. Its windows read 87.5, 137.5, 187.5 and 87.5 ps on both sides.
