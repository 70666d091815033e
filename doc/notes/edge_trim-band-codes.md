# Edge trim codes across bands and conditions

The trim codes are found at test, with the part at 25 C and 1.80 V on its own process, in the band that the search picks there, and are then held while the part runs hot or cold in whichever band the search picks at that condition. The spacing bench finds and judges its codes at ss_125C_1v71 in the preset band alone. Before the trim cell is changed, the untrimmed gaps of two mismatch samples were measured at 800 MHz in every band that holds it at ss_125C_1v71 and at the test condition, and codes found in one case were applied in the others by arithmetic.

## Testbench

`benches/blocks/spacing_bands.sh` runs outside CI. For each seed it builds the environment that sign-off gives the spacing bench (corner header from `tools/header` with `MISMATCH=1`, the cell netlist in the spacing bench's cell order) and writes the spacing bench's netlist line for line. With that netlist, seeds 1 and 2 gave 64.96 and 56.13 ps untrimmed in band 1 at ss_125C_1v71, against the 65.0 and 56.1 ps of the twenty-sample run in the note "Stage spacing under mismatch" (section "Trimmed"), so these are the samples of the row.

The kit draws its mismatch when the netlist is read, so every deck reads the netlist once and changes condition in its control block: `option temp=25` and an `alter` of every source that carries vdd (the supply, the reference's pulse levels, the launcher reset's levels, `en`, `pfd_rst`, the band bits and all 120 trim bits). Each sample takes three decks:

| deck | transient runs |
|---|---|
| scan | bands 0 and 1 at the committed fit's lock point at the corner, bands 0 to 3 at 0.45 and 0.70 V at the test condition, then the preset band again at the corner |
| lock | bands 0 and 1 at the corner one gain step (1.15 times the fit's) from their first run, and the test band at its scanned lock point |
| test | the test band one gain step from its first run |

Every run has three launches at 12.8 ns, a 20 ps largest step and every trim at mid-code 32, as in the spacing bench. Each edge of the third launch is interpolated to the 12.5 ns lock point between the two runs of its case, and the figure is the largest deviation of the twenty gaps from their mean. The measurement program's `spacing` figure is printed beside the bench's own arithmetic, which agreed with it to the printed 0.01 ps in every case.

The scan runs take only the first launch's loop delay, with the reference slowed to 50 ns for those runs alone, and each band's lock point is interpolated with the inverse delay linear in vctrl. The search is then walked from band 3 by the rule of the logic (section "Band search and harmonic protection"), with a lock point above the high threshold read as a band too fast and one below the low threshold as a band too slow.

The window thresholds are the `vc_window` taps at an operating point without mismatch, from a deck that reads the block once and moves to the test condition in the same way. The block's testbench puts both trip points within 3.6 mV of their taps, and the taps follow the ends of the control range through the block's own copy of a stage, so they serve where `benches/control_range.txt` has no entry. They are 0.462 and 0.859 V at ss_125C_1v71 (the range there is 0.425 to 0.900 V) and 0.403 and 0.799 V at 25 C and 1.80 V.

## Mismatch across the condition change

In every scan deck the preset band's run at the corner was made before and after the test-condition runs. The edges of the measured launch were the same to 0.0001 ps in both samples (loop delays of 11705.582 and 11784.065 ps both times). The test deck of seed 1 was also read with its header at 25 C and 1.80 V directly (section "Runs"), with the same control block, and its 22 edges matched those of the deck read at the corner and altered to 0.0001 ps. The temperature and supply change therefore keeps the sample's draws.

## Lock points

At the corner, bands 0 and 1 hold 800 MHz on the committed fit (0.844 and 0.584 V), and bands 2 to 7 have no lock point inside the range. Band 3 is therefore too slow, and the search goes 3, 1 and stops in band 1. At the test condition, the scan gave:

| seed | band 0 | band 1 | band 2 | band 3 | search path | test band |
|---|---|---|---|---|---|---|
| 1 | 0.829 V | 0.622 V | 0.448 V | 0.274 V | 3, 1 | 1 |
| 2 | 0.820 V | 0.618 V | 0.446 V | 0.272 V | 3, 1 | 1 |

Band 0 lies above the high threshold (0.799 V) and band 3 below the low one (0.403 V), so bands 1 and 2 hold 800 MHz inside the window at the test condition. The scan's first-launch estimate lies 9 to 10 mV below the running lock point measured in band 1, and band 2's estimate lies more than 40 mV above the low threshold.

## Untrimmed gaps at the lock point

| seed | condition | band | lock vctrl, V | stage gap, ps | largest deviation, ps | rms, ps |
|---|---|---|---|---|---|---|
| 1 | ss 125 C 1.71 V | 0 | 0.8556 | 613.2 | 83.7 | 43.3 |
| 1 | ss 125 C 1.71 V | 1 | 0.6238 | 607.5 | 65.0 | 32.1 |
| 1 | ss 25 C 1.80 V | 1 | 0.6325 | 609.8 | 61.6 | 33.0 |
| 2 | ss 125 C 1.71 V | 0 | 0.8511 | 613.6 | 74.2 | 38.2 |
| 2 | ss 125 C 1.71 V | 1 | 0.6198 | 609.5 | 56.1 | 28.8 |
| 2 | ss 25 C 1.80 V | 1 | 0.6272 | 611.7 | 59.1 | 28.9 |

Band 0 locks 3 to 8 mV under the corner's high threshold. The search stops in band 1 before it reaches band 0, but band 0 holds the frequency.

## Codes carried between cases

The codes of a case are its edge moves onto the common slope of least largest move, as the measurement program finds them, in steps of a fixed fraction of that case's stage gap. Applied in another case, each edge moves by the same number of steps of the other case's stage gap. The table gives the largest deviation and the rms of the twenty gaps after the move, exact and in whole codes of 0.8% of the stage gap (about 4.9 ps).

| codes from, applied in | seed 1, exact | seed 1, whole codes | seed 2, exact | seed 2, whole codes |
|---|---|---|---|---|
| test band 1, corner band 1 | 12.2 (6.0 rms) | 11.7 (6.1 rms) | 8.6 (5.1 rms) | 10.1 (5.5 rms) |
| test band 1, corner band 0 | 38.1 (15.6 rms) | 41.7 (16.6 rms) | 35.5 (15.3 rms) | 35.2 (15.2 rms) |
| corner band 0, corner band 1 | 39.0 (17.1 rms) | 35.2 (15.8 rms) | 38.0 (16.4 rms) | 36.4 (16.9 rms) |
| corner band 1, corner band 0 | 39.4 (17.2 rms) | 39.0 (17.4 rms) | 38.3 (16.5 rms) | 36.2 (15.9 rms) |
| test band 1, itself | 0 | 3.6 (1.7 rms) | 0 | 4.3 (1.6 rms) |
| corner band 1, itself | 0 | 2.6 (1.4 rms) | 0 | 3.6 (1.6 rms) |
| corner band 0, itself | 0 | 4.3 (2.3 rms) | 0 | 3.8 (1.7 rms) |

All figures are in ps. At 800 MHz the stage gap is within 1% in every case, so the carried error comes from the change of each edge's deviation and not from the step. Codes carried to another band keep 35 to 42 ps, about half of the untrimmed error and more than the 25 ps of the row. That is more than the third of the untrimmed error (about 11 ps rms a gap) that a step following the stage was expected to leave. Codes carried from the test condition to the corner in the same band keep 8.6 to 12.2 ps, before the spread of the trim's own step, which the spacing bench's trimmed figures (5.4 to 19.2 ps) include.

At 800 MHz both samples end in band 1 at both conditions, with the lock point near the middle of the window, so a part trimmed at test runs in its test band. A band move after trim, by a search that ends elsewhere or a window move in lock, needs codes of its own band. Other frequencies and the cold corner were not run.

## Runs

The figures come from a run of the bench on the working tree at 05:11 UTC on 2026-12-23, with the circuits of commit e5f5756 (the working tree's trim cell was being changed), two samples side by side, one ngspice run each, on a shared machine. A run of the same bench at 04:53 UTC, before three changes that touch no figure (comments, the window deck through `tools/slot`, a count of the edges read), gave every figure the same. Its test deck of seed 1 is the one that was read directly at 25 C and 1.80 V, in 0.98 minutes.

| seed | scan, min | lock, min | test, min |
|---|---|---|---|
| 1 | 11.53 | 4.13 | 1.38 |
| 2 | 10.80 | 3.93 | 1.33 |

Earlier versions of the bench failed in their scans. With the running delay of a three-launch run at 12.8 ns, points far from the lock point paired b with the wrong a (band 0 of seed 1 read 18.9 ns at 0.50 V, where its first launch took 6.1 ns). With the first launch at 12.8 ns, seed 2 gave no b in band 1 at 0.80 V and in bands 2 and 3 at 0.70 V, because the second launch entered the line before the first one's falling edge had left it, and that edge never reached the tenth phase. The last of those versions (scan at 12.8 ns, 0.45 and 0.70 V) completed for seed 1 and gave the same corner figures, the same test band and test figures within 0.1 ps.

## Sweep with the codes found at test

`make spacing-sweep` (`benches/spacing_sweep.sh`) runs the spacing bench's cases that CI leaves out, each sample in the environment that sign-off gives the bench at ss_125C_1v71. It was run with `SAMPLES=2 JOBS=6` on the working tree that was committed as 4f28487, with the band-following trim, started at 06:43 UTC and ended at 06:55 UTC on a shared machine. The spacing bench of the row gave 6.3 and 14.5 ps for the same two samples (design run of `signoff sim` with `--samples 2` on the same tree, test band 1 and corner band 1 in both).

| case | sample 1 | sample 2 |
|---|---|---|
| codes from test band 1 applied in band 0 at the corner | 14.9 ps (untrimmed 76.4) | 14.9 ps (untrimmed 62.6) |
| codes found at the corner in band 1 | 6.1 ps | 5.3 ps |
| 40 MHz reference | failed: the corner's first run at band 3 stopped on a time step too small at 77.9 ns (node `vb2#branch`) | failed: the measurement program found `qa` falling before `q10` rising in the test condition's cycle at 54.9 ns |

With the new trim, codes carried from the test band to band 0 leave 14.9 ps in both samples, against the 35 to 42 ps that the arithmetic above gave for the first trim cell. The draws of these samples differ from those above, because the netlist changed. Both 40 MHz failures stand unresolved. The search ended in band 3 at both conditions at 40 MHz, so the range of the codes at 400 MHz is not yet recorded.
