# Jitter bench: shorter output-path runs

## Change

The jitter bench's two output-path runs (positive and negative kicks, `benches/noise.sh`) were as long as the line's kicked run: nine launches, six of them kicked, which gave every output-path block and direction 9 to 21 kicks across its window. They now stop after seven launches: launch 1 unkicked, launches 2 to 5 kicked, launch 6 unkicked for the floor and launch 7 with the current step on the trims' `vbt`. Every block and direction keeps 5 to 15 kicks, still at least the three that the plan requires to fit a window, and the line's kicked run keeps its nine launches.

## Runs

Figures from the jitter bench in two runs of `.ci/run` on a clean clone (8 cores): 4f28487 with nine-launch output-path runs, b0ef13c with seven.

| figure, ps rms | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| `rj_800_ps`, nine launches | 3.51 | 3.39 | 3.74 | 3.03 |
| `rj_800_ps`, seven launches | 3.509 | 3.381 | 3.733 | 3.026 |
| edge trims, nine / seven | 1.25 / 1.247 | 1.22 / 1.191 | 1.05 / 1.022 | 1.32 / 1.317 |
| phase converters, nine / seven | 0.26 / 0.266 | 0.47 / 0.485 | 0.21 / 0.210 | 0.21 / 0.213 |
| pulse combiner, nine / seven | 0.16 / 0.163 | 0.22 / 0.208 | 0.21 / 0.189 | 0.13 / 0.147 |
| `noise_out_floor_ps`, seven launches | 2.45 | 5.68 | 7.05 | 1.46 |

The total moved by at most 0.01 ps, and each output-path source by at most 0.03 ps. Each output-path run took 3.2 to 4.6 minutes of its slot in the run of b0ef13c, against 4.1 to 5.6 for the nine-launch kicked run of the line beside it, so the change saves about 2 core-minutes a corner, 8 in the spec check. The jitter bench's minutes fell further in that run (13.2 to 21.1 minutes against 13.9 to 32.3), but that came from the order of the slots, not from this change (doc/ci_minutes.md).

## The floor at the slow corners

`noise_out_floor_ps` is the largest half difference of the two signed runs on the unkicked launches 1 and 6. Launch 1 reads 0.01 to 0.03 ps on every edge. On launch 6 the edges 1 to 8 read under 0.3 ps, and edges 9 to 20 all read about the same: 4.0 to 4.3 ps at ss_125C_1v71 (5.6 ps on edges 19 and 20), 4.1 to 7.1 ps at ss_m40C_1v71 and about 2.0 to 2.5 ps at tt_25C_1v80. The line's own phases in the two runs show where it comes from: on launch 6 the rising edges of `p1` to `p6` read under 0.1 ps, `p7` and `p8` 0.9 ps and `p9` 4.1 ps, and every edge of the falling wave, which the launcher starts from `ph9`, 4.1 to 5.6 ps (ss_125C_1v71). So the shift enters at the ninth stage, and the launcher's clear carries it into the whole falling wave. The last kicks of launch 5 are those of the converters on `p9b` and `p10b`, 120 ps after their crossings, and the likeliest cause is that these charges leave the line's last stages a few ps slower in the next launch; no run has tested that alone. The nine-launch runs of 4f28487 were not read for it, because their folders are gone. Where such a memory is real, a launch that follows those kicks carries it on its own readings of edges 17 to 20 and of the falling wave, and the output-path sources above would hold it in both lengths of run. The output path's sources add about 1.3 ps in quadrature to the 3.0 to 3.7 ps total, against the 10 ps of the row, so even an error of the floor's size on their kicks, about a third of a kick's shift, leaves the row met. The floor stays printed as a comment line of the bench.
