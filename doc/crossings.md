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
