# Crossings

The sign-off corners move process, supply, temperature and passives together: slow devices come with high resistor and capacitor values and 1.71 V, fast devices with low values and 1.89 V. The specification's ranges also allow the crossings of those corners, and each block's shortest testbench is run at four of them by `make crossings`, outside CI. The cases that failed there are held in CI as rows of the sign-off bench `crossings` (section "Crossings bench").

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

The figures are from the schematic, from `JOBS=4 make crossings` on commit 03b9ace, every block at every crossing, with the repaired output path, detector, reference buffer, window, filter preset and replica start-up. A figure that misses its budget is marked "missed".

| block (testbench) | figure | budget | ss_m40C_1v89 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_m40C_1v89_rchigh |
|---|---|---|---|---|---|---|
| ref_buf | rise_delay_ps | at most 150 | 71.9 | 109.9 | 164.5 missed | 42.6 |
| ref_buf | fall_delay_ps | at most 150 | 164.4 missed | 107.3 | 113.7 | 141.7 |
| ref_buf | edges | 6 | 6 | 6 | 6 | 6 |
| ref_monitor | trip_high_ns | 60 to 150 | 118.7 | 74.0 | 78.0 | 112.9 |
| ref_monitor | trip_low_ns | 60 to 150 | 118.6 | 74.0 | 78.0 | 112.8 |
| ref_monitor | lost_running_v | at most 0.855 | 6.385e-06 | 0.0002421 | 1.966e-05 | 7.484e-06 |
| launcher | reset_path_ps | at most 200 | 72.0 | 78.9 | 108.2 | 54.5 |
| launcher | harmonic_lock | at most 0.5 | 0.0003066 | 0.000662 | 0.0003935 | 0.0003904 |
| launcher | harmonic_slow | at least 0.5 | 1 | 1 | 1 | 1 |
| line | fout_high_mhz | at least 800 | 2287.4 | 2078.6 | 1682.7 | 2876.0 |
| line | fout_low_mhz | at most 400 | 171.1 | 244.9 | 179.3 | 220.2 |
| line | overlap_min_pct | at least 10 | 56.9 | 50.7 | 56.0 | 55.1 |
| line | d_fast_ns | at most 0.39 | 0.204 |  | 0.282 |  |
| line | d_slow_ns | at least 1.4 |  | 2.03 |  | 2.26 |
| replica_bias (replica) | rep_error_mv | -10 to 10 | 7.59 | -4.64 | 4 | 7.48 |
| replica_bias (replica) | startup_ns | 0 to 23 | 9.21 | 6.72 | 8.68 | 5.79 |
| phase_conv, edge_det (phase_conv) | rise_match_ps | -10 to 10 | -0.98 | 0 | 0 | -0.04 |
| phase_conv, edge_det (phase_conv) | pulse_width_out_ps | 150 to 250 | 202.7 | 189.4 | 208.1 | 182.2 |
| phase_conv, edge_det (phase_conv) | pulse_width_outb_ps | 150 to 250 | 202.8 | 189.4 | 208.1 | 182.2 |
| pulse_comb, clk_buf (outpath) | pulse_width_min_ps | at least 150 | 198.6 | 188.7 | 203.6 | 179.0 |
| pulse_comb, clk_buf (outpath) | pulse_width_max_ps | at most 250 | 202.1 | 189.3 | 207.7 | 179.4 |
| pulse_comb, clk_buf (outpath) | clk_rise_ps | at most 100 | 57.1 | 55.5 | 64.8 | 46.4 |
| pulse_comb, clk_buf (outpath) | clk_fall_ps | at most 100 | 42.0 | 49.9 | 58.5 | 30.9 |
| pulse_comb, clk_buf (outpath) | duty_min_pct | recorded | 50.2 | 50.7 | 50.3 | 51.2 |
| pulse_comb, clk_buf (outpath) | duty_max_pct | recorded | 50.2 | 50.7 | 50.3 | 51.2 |
| pulse_comb, clk_buf (outpath) | period_error_ps | recorded | 0.2 | 0.00 | 0.00 | 0.01 |
| pfd, share_gen (pfdcp) | reset_up_ps | 100 to 200 | 138.1 | 145.1 | 184.8 | 108.4 |
| pfd, share_gen (pfdcp) | reset_dn_ps | 100 to 200 | 138.4 | 145.1 | 184.8 | 108.8 |
| pfd, share_gen (pfdcp) | share_width_ns | at least 1 | 2.21 | 2.65 | 3.54 | 1.55 |
| pfd, share_gen (pfdcp) | static_error_ps | -80 to 80 | -28.2 | 64.0 | 40.9 | 26.4 |
| charge_pump | mismatch_pct | -5 to 5 | 2.61 | 1.38 | 1.55 | 1.22 |
| ugb | offset_mv | -5 to 5 | 3.78 | 1.23 | 0.407 | 1.38 |
| loop_filter | preset_low_v | at least the range low end | 0.476 | 0.622 | 0.539 | 0.533 |
| loop_filter | preset_high_v | at most the range high end | 0.748 | 0.927 | 0.826 | 0.825 |
| loop_filter | leak_na_at_0v4 | recorded | -0.619 | -3.97 | -2.78 | -1.04 |
| loop_filter | leak_na_at_1v2 | recorded | 0.0149 | 4.32 | 3.32 | 0.015 |
| vc_window | low_threshold_v | at least the range low end | 0.382 | 0.597 | 0.452 | 0.502 |
| vc_window | high_threshold_v | at most the range high end | 0.79 | 0.992 | 0.852 | 0.897 |
| vc_window | low_ends | at least 0.5 | 1 | 1 | 1 | 1 |
| vc_window | high_ends | at least 0.5 | 1 | 1 | 1 | 1 |
| lock_window | zero_error_flag | at most 0 | 0 | 0 | 0 | 0 |
| lock_window | wrong_side_flag | at most 0 | 0 | 0 | 0 | 0 |
| lock_window | late_monotonic | at least 1 | 1 | 1 | 1 | 1 |
| lock_window | early_monotonic | at least 1 | 1 | 1 | 1 | 1 |
| lock_window | late_window_ps | at least 0 | 112.5 | 162.5 | 212.5 | 87.5 |
| lock_window | early_window_ps | at least 0 | 112.5 | 162.5 | 212.5 | 87.5 |

Of the 180 cases judged, 2 are missed.

## Failures

The reference buffer misses its 150 ps budget with 2 ns input edges at two crossings, 164.5 ps on the rising edge at ss_125C_1v71_rclow and 164.4 ps on the falling edge at ss_m40C_1v89. It misses the same budget at the slow sign-off corners (164.4 ps at ss_125C_1v71 and 156.3 ps at ss_m40C_1v71 in its testbench), because its threshold centre moves from 17 mV above mid-rail to 35 mV below it over process, supply and temperature, and each 10 mV costs about 15 ps on one edge of a 2 ns ramp. With 100 ps edges it takes 40 to 67 ps everywhere. The attempts made so far are in doc/notes/ref_buf-input-lag.md, and the case stays open as the row `crossing_ref_buf`. Its delay is common to the launcher and the share generator, so it moves no timing inside the loop.

Every other case recorded on commit 7b92390 is mended.

| case | before (7b92390) | after (03b9ace) | repair |
|---|---|---|---|
| output path at ss_125C_1v71_rclow | no clock, edge pulses 150.4 to 173.8 ps | clock, rise 64.8 ps, pulses 203.6 to 207.7 ps | delayed copy from an nmos in series with the poly resistor, restored by a pmos, pulse ended by a device (doc/notes/edge_det-device-width.md) |
| edge pulses at ff_m40C_1v89_rchigh | 259.7 to 262.1 ps | 179.0 to 182.2 ps | the same |
| detector reset at ss_125C_1v71_rclow | 217.3 to 217.7 ps | 184.8 ps | wider pull-ups from the reset gate (doc/notes/pfd-reset-slow-corner.md) |
| static error at ss_125C_1v71_rclow | -86.9 ps | 40.9 ps | the same, on a detector and pump already changed since 7b92390 |
| low preset | 0.337 to 0.375 V, under the range at three crossings | 0.476 to 0.622 V, 51 to 114 mV inside it | levels from a copy of a line stage's low side (doc/notes/loop_filter-preset-levels.md) |
| window low threshold | 0.427 and 0.472 V, under the range at both ff crossings | 0.382 to 0.597 V, 27 to 72 mV inside it | the same copy (doc/notes/vc_window-range-tracking.md) |
| replica start-up | 23.5 ns, at the end of the testbench's window | 5.8 to 9.2 ns, seen to the end | start node lifted from `en`, a kick onto `vbn` and a boost of the pmos half (doc/notes/replica_bias-startup.md) |

## Runs

Every case ran to completion, four simulations at a time, one ngspice thread each, on a machine shared with other runs. The whole sweep took 2743 CPU seconds.

| testbench | seconds at ss_m40C_1v89, ff_125C_1v71, ss_125C_1v71_rclow, ff_m40C_1v89_rchigh |
|---|---|
| vc_window | 241, 228, 241, 237 |
| pfdcp | 146, 124, 149, 126 |
| launcher | 104, 99, 94, 92 |
| line | 76, 70, 76, 82 |
| lock_window | 38, 38, 40, 39 |
| replica | 36, 34, 35, 35 |
| outpath | 31, 27, 31, 33 |
| loop_filter | 10, 15, 13, 41 |
| ref_monitor | 10, 9, 7, 7 |
| ref_buf, phase_conv, charge_pump, ugb | 0 to 4 each |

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

Figures of `signoff sim signoff/yanvel.toml crossings` before the repairs, on commits 43e7e31 and 33adf4a, the same in both runs, which took 2.5 and 2.7 CPU minutes (`cpu_minutes`):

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

Before the repairs, the whole sweep (`make crossings`, `JOBS=1`) was run on commit 43e7e31 and missed 21 budgets: the seven failures above, with the pfdcp static error now within 80 ps at every crossing (-22.9, 64.5, -51.1 and 30.1 ps) and the preset levels of the gated divider (0.338 to 0.375 V). The lock window testbench now prints `zero_error_flag` and `wrong_side_flag` (both must be 0) and a window of -1 ps for a side that is never flagged, so the sweep holds those and a window of at least 0 in place of the former `late_flagged` and `early_flagged`. Its windows read 87.5, 137.5, 187.5 and 87.5 ps on both sides.

Figures of the same bench after the repairs, from `signoff sim signoff/yanvel.toml crossings` on commit 5d8304b (circuits of 03b9ace), 2.52 CPU minutes:

| figure | ss_m40C_1v89 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_m40C_1v89_rchigh | row |
|---|---|---|---|---|---|
| control range, V | 0.325 to 0.800 | 0.525 to 1.025 | 0.425 to 0.900 | 0.475 to 0.950 | |
| outpath_clk_rise_ps | | | 64.76 | | met |
| pfdcp_static_error_ps | | | -45.16 | | met |
| pfd_reset_max_ps | | | 188.25 | | met |
| ref_buf_delay_ps | 164.38 | 109.87 | 164.54 | 141.67 | missed |
| edge_pulse_max_ps | 202.78 | 189.45 | 208.14 | 182.16 | met |
| preset_low_margin_mv | 150.5 | 96.72 | 113.9 | 57.82 | met |
| window_low_margin_mv | 56.05 | 70.51 | 27.54 | 25.59 | met |
| replica_startup_ns | 9.21 | 6.72 | 8.68 | 5.78 | met |
