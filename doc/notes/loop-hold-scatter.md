# Loop bench: hold error scattering from cycle to cycle at ss -40 C

`lock_hold` (the spread of the detector error over the 16 hold compares, at most 10 ps) read 7.1 ps at ss_m40C_1v71 in the run of `.ci/run` on 54edce5, 9.3 on 3f8c849, 12.1 on d08e98a and 9.6 on 9129329. It fails on the circuits of d08e98a, which are the present ones. The same scatter failed the loop bench's correction check at ff_m40C_1v89 in the run of 9129329 (step deviations 7.2, 18.3, 13.5, 8.8 and 12.5 ps, where each one after the peak must be smaller).

In the full-form closed run of d08e98a at ss_m40C_1v71, the error `b - a` over cycles 38 to 54 reads 14.8, 12.8, 15.1, 16.2, 15.3, 19.9, 13.8, 17.5, 15.2, 19.6, 11.6, 22.0, 17.2, 10.0, 22.1, 16.1 and 15.0 ps. This is a slow rise of about 4 ps with jumps of up to 12 ps between neighbouring cycles, in a pattern of about three cycles. Over the same cycles:

- The `a` edge stays within about ±0.8 ps of 1208 ps after the reference.
- `vctrl` moves by tens of microvolts.
- `vbp` and `vbn` at the reference edge change by under 40 uV from one cycle to the next. Through the line's gains (6.0 and -28.1 ns/V) that gives well under 2 ps.

In that run's held run at the same corner, with `vbp` and `vbn` held by the bench, `p10` comes 7150.9, 7153.6, 7151.6, 7150.8, 7149.9, 7149.1, 7149.2, 7148.3 and 7149.5 ps after the reference over launches 2 to 10. From the fourth launch on, with the same simulator settings, no two neighbouring launches differ by more than 1.2 ps.

So the scatter seemed to come with the loop's own activity within a cycle, not with the line alone. There were two candidates (the runs below settle it as the second):

- the detector's and the pump's kicks on the bias while the last stages drive `b`, 15 ps after `a`;
- the time steps that those kicks force.

## Cause: the time step across the edges

The same closed deck of the run of d08e98a at ss_m40C_1v71 was rerun on this machine, five or six runs side by side, with one setting changed each time. `yanvel-meas lock` read the 16 hold compares of each run.

| closed run, full form | `lock_drift_ps` | analysis, s |
|---|---|---|
| as in CI: largest step 20 ps, trtol 7 | 12.119 (the CI figure, to the digit) | 1579 |
| trtol 3 | 4.771 | 1756 |
| trtol 1 | 2.360 | 2775 |
| largest step 10 ps | 1.831 | 2495 |
| reference source with a corner every 10 ps along each edge | 6.921 | 1744 |

At a largest step of 10 ps, the error rises smoothly from 14.9 to 16.5 ps over the hold. That is the loop's own settling, and it is what the scattered runs scatter about. Each compare was split into three parts: the reference buffer's output edge after the source's edge, `a` after the buffer's edge, and `b` after the source's edge.

At 20 ps, the reference buffer's edge alone moved by 4.1 ps over the hold: 84.5 to 88.7 ps after the source's mid-point. Its output rises by about 1.2 V in 40 ps, and the run crossed that edge in two or three steps of 16 to 20 ps. The undershoot before the edge read -0.05 V in one cycle and -0.15 V in another. With its largest step at 10 ps, the same edge moved by 0.1 ps. The corners on the source's edges held the buffer's edge to 0.0 ps, but they left `a` and `b`, which come through the launcher and the line, scattered by 3.4 and 5.9 ps.

So the scatter was numerical. At trtol 7, each cycle took its own few steps across the fast edges of the reference buffer, the launch path and the line, and the detector error moved by up to 12 ps in a loop that moved by under 2 ps.

The settling run of the two-run form scatters in the same way. For the settling deck of a design run at ss_m40C_1v71 (LOOP_FORM=two_run, on the present circuits), the runs were made side by side on this machine:

| settling run | `lock_drift_ps` | analysis, s |
|---|---|---|
| largest step 20 ps, trtol 7 | 10.948 | 945 |
| trtol 3 | 9.026 | 1176 |
| largest step 14 ps | 2.380 | 1271 |
| largest step 10 ps | 1.085 | 1741 |
| largest step 10 ps, with the source's corners every 10 ps | 1.909 | 1919 |

The ten cycles of that design run read a drift of 10.7 ps over their four compares at 20 ps. At 20 ps with the source's corners the drift was 2.2 ps, but the step response read 10.2, 20.3, 13.0, 13.9 and 9.5 ps, which fails the correction check. At 10 ps the same deck read compares of 24.9, 23.5, 22.2, 21.8 and 20.4 ps, and a step response of 9.3, 17.2, 15.3, 11.9 and 10.0 ps, which falls from its peak on every compare.

## Fix

- The settling run, and the full form's closed and held runs, take a largest step of 14 ps. The ten cycles on transistors, and the held run that their figures are taken against, take 10 ps, since they run beside the settling run, off its path.
- The source keeps its four corners a cycle.
- At 14 ps the settling run costs about a third more, and at 10 ps the ten cycles cost about 40% more.
- The paces of `benches/loop_pace.txt` were measured at 20 ps, and only bound the closed runs from below. The pace at ss_m40C_1v71 is now the one of the CI run of d08e98a, 2.410 s a ns, which is 30.9 minutes for the full run. So every corner runs the two-run form.
