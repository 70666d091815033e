# Stage spacing under mismatch

The spacing testbench (`benches/spacing.sh`) was run at ss_125C_1v71 in band 1 for the twenty mismatch samples of the row (seeds 1 to 20), with the line at its 800 MHz operating point (vctrl 0.61 to 0.63 V, 609 to 613 ps a stage). The figure ranged from 51.9 to 104.5 ps, against the 25 ps of the specification, so every sample fails. Each sample found its lock point in three runs and took 2.0 to 3.0 minutes on one core.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| error_ps | 91.6 | 80.3 | 84.4 | 66.6 | 66.4 | 90.3 | 89.7 | 82.0 | 52.3 | 63.0 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| error_ps | 79.4 | 60.9 | 87.4 | 86.9 | 51.9 | 104.5 | 63.8 | 58.9 | 73.1 | 56.5 |

The sources were found on the netlist as it stood before the replica amplifier was resized, where sample 1 gave 97.0 ps and sample 2 gave 57.1 ps. A change in the netlist can change the draw of every device, so these seeds need not be the same samples as above. The lock point of that sample 1 (vctrl 0.626 V) was run again with the mismatch of one block removed. A device loses its mismatch when its instance is given `mult=1e8`, because in the kit's models `mult` scales only the mismatch term. This was done in a copy of the cell netlist, and the other devices keep their own draws. These runs measured the third launch with a 20 ps step, which gives 95.8 ps where the bench now gives 97.0 ps.

| run | largest deviation, ps | rms of the 20 gaps, ps |
|---|---|---|
| no mismatch | 16.4 | 4.4 |
| sample 1 | 95.8 | 46.8 |
| sample 1, converters without mismatch | 49.4 | 28.4 |
| sample 1, delay cells without mismatch | 58.8 | 27.7 |
| sample 1, neither | 17.4 | 7.7 |
| sample 2 | 55.9 | 28.9 |

The phase converters and the delay cells contribute about equally, near 28 ps rms a gap each, against a budget of 5 ps sigma a stage. In the converter the cross-coupled pull-ups are minimum size (0.42 by 0.15 um) and the input pair is 2 by 0.15 um, and its offset is turned into time by the line's slow differential edges at 612 ps a stage. How the delay cell's share divides between its tail, its loads and its pair was not measured.

Without mismatch the gap from `a` to `p1` is 10 to 16 ps short of the mean, while every other gap is within 3 ps. The first phase stage is the only one driven by the input stage, which the launcher drives rail to rail. This alone takes 16 ps of the 25 ps.

No fix has been made. By the usual area law, bringing each block from 28 ps to 5 ps rms needs about 30 times the gate area in the devices that set it, so the converter and the stage sizing must both be revisited, and the first stage's systematic error must be removed as well. The row stays open.

## Sources split by device group

Sample 1 was split further on the netlist as it stands (commit 6150645): the deck of its second spacing run in the CI run of that commit (vctrl 0.6206 V, which gives 91.5 ps from that run alone against the bench's 91.6 ps) was run again with the mismatch of one group of devices removed (`mult=1e8` on those instances, in a copy of the cell netlist), outside CI. The table gives the ten rising gaps of the measured cycle, as deviations from their mean: their rms, and the rms of the part that each group takes away, which is that group's share.

| mismatch removed from | rms of the 10 rising gaps, ps | the group's share, ps rms |
|---|---|---|
| nothing | 37.4 | |
| the converters (all their devices) | 19.8 | 31.6 |
| the converters' input pair (2 by 0.15 um, lvt) | 26.4 | 25.1 |
| the converters' cross-coupled pull-ups (0.42 by 0.15 um) | 28.3 | 11.6 |
| the converters' output inverters | 37.8 | 2.8 |
| the delay cells' four loads (2 by 0.5 um, lvt) | 28.9 | 19.4 |
| the delay cells' tails (12 by 0.5 um) | 39.7 | 7.8 |
| the delay cells' input pair (3 by 0.3 um, lvt) | 39.0 | 3.9 |

The shares add in quadrature to 38 ps rms against the 37.4 ps measured. The largest single source is the converter's input pair, then the delay cell's loads, then the converter's pull-ups. For the row's 25 ps over twenty gaps and twenty samples, every source would need to fall to about 4 ps rms, which by the area law is about 40 times the area of the converter's input pair and 25 times that of the loads. The loads and the converter's inputs sit on the line's nodes, so their extra capacitance slows every band; the band loads' 15 fF base plate can give up what they add, and the fastest band's margin (343 ps against 390 ps at ss_125C_1v71) a little more. A converter pair of four times the area adds about 8 fF of gate a node and would bring its share to about 12 ps. So the sizing alone cannot reach the row at this stage current, and the line needs either more current a stage or a trim of the stage spacing. No circuit was changed.

## After the converter sizing

The converter's input pair is now 4 by 0.3 um and its pull-ups 0.84 by 0.3 um, four times their former areas at the same strengths. The band loads' base plate went from 15 to 9 fF to give back the pair's gate, and the first stage has its own gate load and input RC (the note "First stage error and reset path after the converter sizing"). Without mismatch the figure is 4.8 ps at ss_125C_1v71. All the figures below are from commit e4f3f1d, outside CI.

The twenty samples of the row (`signoff sim signoff/yanvel.toml spacing --corner ss_125C_1v71 --samples 20`) gave 30.8 to 82.5 ps, with a mean of 56.1 ps and a standard deviation of 14.2 ps. Every sample still fails the 25 ps. Each found its lock point in two runs.

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| error_ps | 57.5 | 49.4 | 44.0 | 37.1 | 56.2 | 30.8 | 57.3 | 69.2 | 38.9 | 77.3 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| error_ps | 55.8 | 56.1 | 46.3 | 73.6 | 48.4 | 46.2 | 82.5 | 54.5 | 75.4 | 65.6 |

Sample 1 (57.5 ps) was split as above. The deck of its second spacing run (vctrl 0.6209 V, weight 1.004, so that run alone gives the bench's 57.5 ps) from `signoff sim signoff/yanvel.toml spacing --corner ss_125C_1v71 --samples 2` was run again with `mult=1e8` on one group's instances in a copy of the cell netlist. The run with nothing removed gave the same waveforms as the bench's run.

| mismatch removed from | rms of the 10 rising gaps, ps | the group's share, ps rms | largest of the 20 gaps, ps |
|---|---|---|---|
| nothing | 32.9 | | 57.5 |
| the converters (all their devices) | 28.4 | 9.7 | 45.6 |
| the converters' cross-coupled pull-ups (0.84 by 0.3 um) | 32.2 | 6.0 | 59.8 |
| the converters' output inverters | 33.1 | 4.7 | 54.4 |
| the delay cells (all their devices) | 16.7 | 22.0 | 30.1 |
| the delay cells' four loads (2 by 0.5 um, lvt) | 24.5 | 19.2 | 54.0 |
| the delay cells' tails (12 by 0.5 um) | 33.5 | 10.9 | 61.3 |
| the delay cells' input pair (3 by 0.3 um, lvt) | 27.8 | 7.4 | 47.3 |
| the converters and the delay cells | 9.7 | 25.6 | 17.1 |

The converters' share fell from 31.6 to 9.7 ps rms, and the delay cells now lead, mostly through their loads. The shares no longer add in quadrature (the converters and the delay cells together take 25.6 ps, alone 9.7 and 22.0 ps), so they are not independent at this sample, and 9.7 ps rms is left with both removed, from the devices outside these two cells. The run with only the converters' input pairs without mismatch was not measured: from the operating point on, the sixth converter's tail sat at -12.7 V and its drains at -2.5 V, and it never switched, also with `mult=1e4`. The cause was not found, and no sample of the twenty showed a converter that stopped.

The row needs the delay cells' loads and the remaining sources at about a fifth of their spread, which the sizing alone cannot give at this stage current. The row stays open and rests on a trim of the stage spacing.

## Trimmed

A 6-bit trim after each converter output that reaches an edge detector now moves each of the twenty output edges (the note "Trim step and the spacing bench's time step"). The spacing bench measures the untrimmed edges at the lock point, computes the codes from them and the trim's step measured at the same corner, and measures again with the codes applied. With the converter sizing above and the trims, the twenty samples (`signoff sim signoff/yanvel.toml spacing --corner ss_125C_1v71 --samples 20` on commit 240c3a0, outside CI, about 3 minutes a sample with eight samples side by side) gave:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed, ps | 65.0 | 56.1 | 73.0 | 59.6 | 51.1 | 38.7 | 78.7 | 65.6 | 50.4 | 84.7 |
| trimmed, ps | 15.0 | 10.6 | 8.1 | 9.5 | 6.2 | 5.4 | 11.4 | 7.5 | 11.7 | 7.7 |
| largest code offset | 22 | 10 | 16 | 12 | 13 | 7 | 17 | 11 | 14 | 12 |

| seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| untrimmed, ps | 67.8 | 63.5 | 46.6 | 84.6 | 87.8 | 68.2 | 77.5 | 56.4 | 63.4 | 66.6 |
| trimmed, ps | 9.1 | 9.0 | 8.5 | 11.0 | 9.8 | 7.8 | 19.2 | 9.9 | 9.1 | 7.0 |
| largest code offset | 8 | 19 | 9 | 13 | 22 | 14 | 17 | 10 | 12 | 9 |

The trimmed figure runs from 5.4 to 19.2 ps against the 25 ps of the row, and the untrimmed one from 38.7 to 87.8 ps. The codes ran from 10 to 54, at most 22 codes from mid-code against the 31 up and 32 down that the range allows, and no code was clipped. The step read from the probe trims was 4.37 to 5.04 ps a code. The residual that rounding alone leaves with an ideal step is 3.5 to 4.6 ps, so the rest comes from the step's spread between trims and the trims' effect on each other's bias. The untrimmed figures differ from the table above, because the netlist with the trims and their probes is another netlist, and the draws of a seed are not the same devices' draws in both.
