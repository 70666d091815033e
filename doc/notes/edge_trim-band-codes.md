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

### Twenty samples, each case

`make spacing-sweep` was run over the twenty samples in two parts on a quiet machine: the cases `band0` and `codes_corner` with `JOBS=6` on a clean clone of 31f25b1 (11:50 to 12:21 UTC on 2026-12-23), and the case `fref40` with `JOBS=8` on a clean clone of edd0cad (12:21 to 12:44 UTC), after the two changes below. The commits differ in nothing that an 80 MHz case runs. The results file of each part names its commit. The row's own figures come from the spacing bench in the run of `.ci/run` on b0ef13c.

| case, at ss_125C_1v71 | samples | trimmed, ps | over 25 ps | untrimmed, ps | largest code offset (of 31), clipped | bands (test; corner) |
|---|---|---|---|---|---|---|
| the row: codes found at test, in the corner's own band, 800 MHz | 20 | 6.3 to 23.7 | 0 | 40.7 to 87.4 | 19, none | 1; 1 |
| codes found at test in band 1, applied in band 0, 800 MHz | 20 | 13.6 to 34.6 | 3 (28.3, 34.4, 34.6) | 40.7 to 87.4 | 19, none | 1; 0 |
| codes found at the corner itself, band 1, 800 MHz | 20 | 4.2 to 14.8 | 0 | 41.8 to 87.1 | 19, none | 1; 1 |
| codes found at test, in the corner's own band, 400 MHz | 19 of 20 | 19.3 to 63.8 | 14 | 86.4 to 171.7 | 19, none | 3; 3 |

The untrimmed figure of the second case is that of the test condition, as in the row. At 400 MHz the trim's step read 9.1 to 12.1 ps from the probe trims at the test condition, against 4.8 to 6.1 ps at 800 MHz, so the step follows the band, and every sample's codes lay within 19 of mid-code, as at 800 MHz. The range holds the codes at both references.

What the sweep shows:

- Codes carried from the test band to band 0 keep up to 34.6 ps, over the 25 ps of the row on three samples. The part stays in its test band: at 800 MHz every sample's search ended in band 1 at both conditions, with the corner's lock point at 0.612 to 0.624 V, between the window's thresholds (about 0.45 and 0.82 to 0.86 V), so no band move takes it into band 0. A band move in lock at the range's ends would need codes of its own band, which the register block does not hold.
- Codes found at the corner itself leave 4.2 to 14.8 ps. The row's 6.3 to 23.7 ps with codes from the test condition is the cost of the change of temperature and supply, about as estimated from samples 1 and 2.
- At 400 MHz the codes from the test condition leave 19.3 to 63.8 ps, 1.5 to 5.1% of the 1250 ps stage, against 1.0 to 3.8% of the 617 ps stage at 800 MHz. The specification sets the row at 800 MHz only, so this is no failed row, but a user at 400 MHz gets about twice the spacing error in ps. The change of each edge's deviation from 25 C to 125 C grows with the stage delay, and a step that follows the stage cannot remove it; codes found at the operating temperature would.

### Two 40 MHz failures and their fixes

Both 40 MHz failures of the first two-sample sweep were reproduced on 31f25b1 (`CASES=fref40 SAMPLES=2`, 11:51 to 11:55 UTC).

- Sample 2: the measurement program refused the test condition's cycle because `qa` fell before `q10` rose. At 40 MHz the line runs in band 3 with a stage of about 1250 ps, longer than the launcher's clearing path, so the falling wave starts at the input stage before the rising wave reaches the tenth phase. That is the line working as designed, and the gaps that the trim and the spacing read are those within each wave. The program now asks each wave to be in line order and each phase's falling edge to follow its rising one, not the falling wave to follow the whole rising wave (`meas/figures.cpp`, `line_cycles`; a unit test with overlapping waves). Every cycle that it took before it takes the same way.
- Sample 1: the corner's first run stopped on a time step too small at 77.9 ns, the fourth reference edge, while the third launch's last edges were still in the line. The reference ran 300 ps slower than its rate at both references, while at 40 MHz the codes' reach doubles with the step. It now runs 2.4% slower than its rate, 300 ps at 80 MHz as before and 600 ps at 40 MHz. With that and the program's change both samples ran through (36.2 and 19.3 ps, in a run of the working tree at 12:12 UTC and again in the sweep above). Whether the later reference edge is what removed the time-step failure was not tested apart from the rest.

### Sample 8 at 40 MHz

Sample 8 failed at 40 MHz: `q8` and `q8b` stayed at 1.71 V through the whole of the corner's first run (`corner0`, vctrl 0.691 V), so the program found no rising edge of `q8` in the cycle. They switched in the corner's second run (vctrl 0.700 V) and in both runs at the test condition. The same deck run again with the phase converter's nodes written (12:38 UTC, with the bench's `.spiceinit`) showed converter 8 starting from an operating point far outside the supplies and holding it for the whole run: `da` and `db` at -2.83 and -2.84 V and the tail at -15.0 V, while its inputs `l8p` and `l8n` swung normally and the neighbouring converter's tail sat at 0.19 to 0.33 V. Run without the `.spiceinit`, whose `ng_nomodcheck` the benches share with sign-off's own decks, ngspice stopped in its model check on this sample's draws at 125 C: `Pclm = -1.38421 is not positive` for an lvt device of a probe trim (`xprobe63.xc5`), the first fatal parameter that it met, so this sample's mismatch gives at least one lvt device a parameter outside the model's range at that corner. The converter's own devices were not checked one by one. A converter whose tail can hold -15 V against its 57 kohm resistor to ground is not a state of the circuit; it is a solution of the operating point on those draws, and the transient never left it. The case stays failed in the sweep's records and open in `signoff/pending` (`spacing_sweep`); the row's sample 8 at 800 MHz ran through in CI (17.3 ps in the runs of b0ef13c and bebea89).
