# Jitter bench: time-step floor of the kicks

The output path's kicks were first placed in an open-loop transient with a 50 ps largest step and the default `trtol`, like the line's kicks before them. Design runs of `benches/noise.sh` outside sign-off, at tt_25C_1v80 on the reduced fit of the jitter bench, on commit 884654f with `benches/lib.sh`, `tools/slot` and `tools/sim` as committed in e5f5756 and the jitter bench's files of the working tree between 04:07 and 04:48 UTC (corner header of `tools/header`, cells of `signoff/yanvel.toml`, the edge trim before its bias block):

| run | open-loop runs | `noise_isf_floor_ps` | output path's floor, ps | `rj_800_ref_buf_ps` | `rj_800_launcher_ps` |
|---|---|---|---|---|---|
| 1 | 50 ps step, default `trtol` | 12.56 | 10.3 (signed pair) | 0.50 | 0.79 |
| 2 | 50 ps step, `trtol=1`, six launches, two of them kicked | | 3.2 | | |
| 3 | 50 ps step, `trtol=1`, nine launches, six of them kicked | 1.62 | 2.14 | 0.012 | 0.155 |

Cause: a 50 ps step puts one or two time points on an output-path edge that switches in about 50 ps, and each kick adds breakpoints that change the time points of every edge after it. In run 1 the unkicked launches after the kicked ones moved by up to 10 ps between two runs that differed only in the sign of the kicks, about as much as a kick's own shift, which was up to 18 ps for the trim's and the converter's kicks in run 3 and 3 ps for the others. The line's floor of 12.6 ps was a move of every falling-edge phase of launch 8 by the same amount, so the launcher's reset in that launch had moved. The line's stage kicks are read across their stage and drop it, but the reference buffer's and the launcher's kicks are read at `ref` and from ph9 to ph1b, so their records were mostly this error. Their sensitivities read near zero with `trtol=1` (under 0.15 ps a femtocoulomb on `trip`, against 1 to 4 ps before).

In run 2 a kick on the converter of ph9 moved every later edge of its launch by 16 ps and the next launch by 2.7 ps, because ph9 resets the launcher through its tap buffer.

Fix: every open-loop run of `benches/noise.sh` runs with `trtol=1`, the output path's kicks go in twice with opposite signs so that a shift is half the difference of two runs with the same breakpoints, and the converter of ph9 is not kicked. The remaining floor of run 3 is 2.1 ps on two adjacent edges of the unkicked launch 8 and at most 0.6 ps on the other 18. The edge detector's, combiner's and buffer's kicks were raised to 3, 3 and 2 fC after run 3, where 1, 1 and 0.5 fC had moved their edges by only 3 ps at most. `trtol=1` costs about three times the run time of a launch, and the bench took 19.1 minutes at tt_25C_1v80 in run 3.
