# Trim step and the spacing bench's time step

The first trim cell drove its starved inverter straight from the phase converter. Its binary devices were sized from a block testbench with a 100 ps input edge and vbn from the loop's lock point at each corner, where every bit came within 4% of its binary weight and the step was 5.0 ps at ss 125 C, 4.7 ps at tt, 5.8 ps at ss -40 C and 3.7 ps at ff -40 C. The design runs below were made outside CI at ss_125C_1v71 with the twenty mismatch samples (`signoff sim signoff/yanvel.toml spacing --corner ss_125C_1v71 --samples 20`), each with the converters as they stood before their offset sizing.

| attempt | change | trimmed error over 20 samples, ps | untrimmed, ps |
|---|---|---|---|
| 1 | codes from two mid-code runs and the mean step of two probe trims | 8.2 to 16.7 | 45.4 to 104.4 |
| 2 | the added delay taken as a parabola through three probe trims at codes 0, 32 and 63 | 4.7 to 24.1 (19 samples; one stopped on an operating point error in the probes' bias rc) | 41.4 to 94.9 |
| 3 | a second pass, each trim's step from the move of its first code between two runs | 8.9 to 121.8 | 48.5 to 95.0 |
| 4 | an input buffer in the trim cell, codes as in attempt 1 | 11.7 to 32.9 (the first 16 samples, read before the next run was started in the same folder) | 41.4 to 115.1 |

In sample 6 of attempt 1 the trims were run again at the same control voltage with every code at 16, 32 and 48. They moved 4.2 to 5.1 ps a code from 16 to 32 and 5.0 to 5.6 ps from 32 to 48, against the probes' mean of 4.4 ps, because the converter's slow rising edge lets the starved node start to fall before the input is complete, more so for a small load. The falling edge of phase 2 moved 88 ps where 74 ps were aimed at.

Attempt 2 failed because the three probes were three cells, each with its own mismatch, so the steps read below and above mid-code ran from 3.7 to 5.4 ps between samples. Attempt 3 failed because its first run, at the lock point of the committed fit, was 820 ps of loop delay short of the running lock point, and each edge's deviation changed between the two control voltages by more than the trims had moved it, which put the steps read from 0.04 to 13.7 ps a code.

The input buffer of attempt 4 made the step the same for 100 ps and 500 ps input edges at every corner, with the mean step 4.8 ps below mid-code and 5.2 ps above at ss 125 C. The trimmed error still grew. Sample 1 of that run was run again with a 10 ps largest time step: its trim outputs, which switch in about 30 ps, had been placed up to 10 ps away from their 10 ps edges by the bench's 50 ps step, against 1.9 ps with a 20 ps step and 1.1 ps with a 50 ps step and `trtol=1`. The spacing bench now runs with a 20 ps largest step.

| attempt | change | trimmed error over 20 samples, ps | untrimmed, ps |
|---|---|---|---|
| 5 | attempt 4 at a 20 ps largest step (started while the last samples of attempt 4 may still have been running) | 6.0 to 17.4 | 37.4 to 128.3 |
| 6 | attempt 5 with the converter sizing and the fits made again (commit 240c3a0) | 5.4 to 19.2 | 38.7 to 87.8 |

In sample 5 of attempt 5 the edge of rising phase 6, moved from code 32 to 31, moved 11 ps later instead of 4.6 ps earlier. The trim's most significant bit is within one step of the other five bits together in the block testbench (2.0 ps from code 31 to 32 at ss 125 C, 11.0 ps at tt), so the rest of that error comes from the sample's mismatch. It was left, because a larger most significant bit would widen the gap at mid-code at tt.

The trim cell described here was replaced by one whose step follows the stage delay over the bands and the control range (the note "Trim step against the stage delay over bands, range and corners").
