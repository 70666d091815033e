# The line on its extracted cells

With `delay_cell` and `band_load` drawn, every bench that holds the line simulates their capacitance-only extraction in place of schematics that carried 2 fF on each stage output and 2 fF on each band load's node. The extraction gives each stage output 1.0 fF of its own wiring and each band load's node 1.2 fF, but it also puts 1.2, 1.9 and 3.6 fF of met3 fringe on the three switched bottom plates. In the fast bands those plates float behind their MIM capacitors, so nearly all of that charge reaches the stage output, and band 0 is slowed most. The slowest band at the slow end barely moved (135.96 MHz at ss 125 C, 135.9 before).

Line bench, schematic with estimated wire loads (CI run of bebea89) against the extracted cells (CI run of fa595d4):

| figure | tt 25 C 1.80 V | ss 125 C 1.71 V | ss -40 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|---|
| `d_fast_ps` (row at most 390 at ss) | 223.1 / 243.1 | 343.8 / 370.5 | 266.9 / 292.6 | 151.4 / 166.0 |
| `r_ps` (at most 300) | 152.9 / 172.9 | 89.2 / 115.6 | 260.9 / 270.8 | 148.1 / 152.9 |
| least band overlap, % | 62.3 / 68.0 | 49.9 / 57.4 | 65.1 / 70.5 | 66.4 / 71.6 |
| highest fout, MHz | 2167 / 1986 | 1436 / 1329 | 1786 / 1633 | 3148 / 2879 |
| lowest fout, MHz | 192.7 / 193.3 | 135.9 / 136.0 | 125.2 / 125.0 | 308.2 / 310.0 |

The fastest band slowed by 8 to 10%, well inside the 0.45 to 0.8 of schematic speed allowed for, because the stage's load is mostly the band loads' MIM plates and the converters' gates, which the schematic already held. Every row still holds, with 19.5 ps left on `fast_band_margin` at ss 125 C and 29 ps on `reset_path` at ss -40 C. One drawn stage between drawn stages (row `stage_fast` of `yanvel_stage`) is 237.3 ps at ss 125 C, against 185.0 ps for the same bench on the schematics without wire loads (design run with `--schematic`).

The loop gain follows the line. The model's `beta` over the bands and both range ends now reads 0.087 to 0.133 at tt, 0.059 to 0.105 at ss 125 C, 0.118 to 0.188 at ss -40 C and 0.087 to 0.149 at ff -40 C (model bench, design runs on fa595d4), against 0.165 at most on the schematic. It stays under 0.2 everywhere, so the filter's plates were not reweighted. The fits were made again (`make fits`, 9.8 minutes), and the logic bench's sustained-error case needed a lower reference at ss -40 C (the note "Sustained-error case on the drawn line").

A band step per unit of band code is now 0.41 to 0.45 of band 0's delay at the fast end of the range at ss 125 C and 0.52 to 0.55 at the slow end, where the trims' band mirror assumes 0.67. The trim's step over the stage delay was measured on the schematic only (`trim_step_tracking`). At 800 MHz the test band and the corner band are both band 1, so the spacing bench does not see the band ratio, but band 1's lock point at ss 125 C moved to 0.54 to 0.59 V, nearer the fast end where the step follows the stage least, and the spacing row now reads 9.1 to 25.5 ps over the twenty samples, one sample over 25 ps (`spacing` in `signoff/pending`).

The trim testbench (`benches/blocks/trim_step.sh`, the three corners side by side, 20 minutes on 88fb04d) gives the step over `d` on the extracted line:

| corner | mean, % | spread about the corner's mean | 800 MHz point | step over `d` there, % | worst code step |
|---|---|---|---|---|---|
| tt_25C_1v80 | 0.946 | -16.3 to +5.2% | band 2, 0.633 V, `d` 629.4 ps | 0.907 | 0.31 of a step off (to 48) |
| ss_125C_1v71 | 0.850 | -15.9 to +5.4% | band 1, 0.552 V, `d` 617.2 ps | 0.784 | 0.38 (to 32) |
| ff_m40C_1v89 | 1.046 | -20.0 to +8.3% | band 4, 0.695 V, `d` 630.9 ps | 1.040 | 0.35 (to 48) |

Over the three corners the spread is -24.6 to +19.7% about a mean of 0.947%, against -21.2 to +16.8% on the schematic. At the 800 MHz points the step over `d` at ss 125 C is 13.6% below that at tt (11.7% on the schematic), so a code offset found at test corrects 13.6% too little at the corner, up to about 13 ps for the 20-code offsets (about 4.7 ps a code) that the spacing samples reach.

