# Closed-run time step

The closed loop runs with a largest step of 25 ps. A 50 ps step would have cut the run by about 15%, so the step's effect on the loop's own figures was measured: the closed deck of the CI run of b8be26c at tt_25C_1v80 was run to 200 ns (the start, the settling and the first compares of the hold) with largest steps of 10, 25, 50 and 100 ps, everything else unchanged, and the detector error of every compare taken with `yanvel-meas lock`.

| compare | 10 ps | 25 ps | 50 ps | 100 ps |
|---|---|---|---|---|
| 1 (start) | -74.2 | -69.9 | -68.3 | -71.2 |
| 3 | -33.3 | -32.9 | -20.1 | -19.4 |
| 5 | -10.8 | -7.8 | -21.2 | -20.8 |
| 7 | -0.6 | 0.4 | -9.6 | 0.7 |
| 9 | 4.4 | 3.8 | 7.9 | 5.4 |
| 10 | 5.8 | 4.2 | 6.7 | 1.0 |

Against the 10 ps run, the 25 ps run is within 5.1 ps in the settling and within 1.6 ps over the last four compares, while 50 and 100 ps move single compares by up to 13 ps. The time points were 20278, 8605, 5551 and 4979, and the runs took 596, 359, 306 and 313 s with other runs on the machine.

Cause: the pump's charge in a compare is the integral of a pulse of a few tens of picoseconds, and a coarse step changes how much of each pulse the filter takes, so the trajectory wanders by more than the loop's own static error.

Fix: the closed, step and held runs keep the 25 ps step. The lock figures carry about 2 ps of numerical error near lock at tt_25C_1v80, which is small against the 80 ps `lock_tt` and `lock_corners` limits but not against the 10 ps `lock_hold` limit, where the drift of 2.4 to 8.8 ps in the CI run of 894985b may hold up to about 2 ps of it. A 10 ps closed run of the whole length at every corner would take about 2.5 times as long and is outside CI.

## Sensitivity of the compares to a perturbation of the run

When the closed run took the step response back and began to stop halfway through its hold to write the bias (the note "Held run at an estimated bias"), the figures of the same deck moved at ff_m40C_1v89. The stop adds no time point where it falls on a corner of the reference's PWL source, which it does, yet the run's time points after it differ from those of a run without the stop from the 14th digit on. Three runs of the same start at ff_m40C_1v89 on this machine, outside CI, compared compare by compare (`yanvel-meas lock`, errors in ps):

| compare of the hold | no stop (CI run of c2aef0b) | stop at 252 ns, edge 20 | stop at 264.5 ns, edge 21 |
|---|---|---|---|
| 1 to 9 | the same in all three | | |
| 10 | 10.390 | 10.595 | 10.390 |
| 11 | 14.082 | 12.283 | 14.082 |
| 12 | 10.527 | 11.909 | 10.527 |
| 13 | 9.887 | 12.690 | 9.887 |
| 14 | 10.290 | 10.257 | 10.298 |
| 15 | 14.571 | 9.958 | 14.413 |
| 16 | 11.507 | 17.081 | 13.754 |
| `lock_drift_ps` over the 16 | 6.08 | 8.59 | 6.05 |

A difference in the 14th digit of a time point grows to 1.8 ps within two cycles and to 5.6 ps within seven. In the CI run of 6150645, whose closed runs stop halfway through the hold, the compares after the stop moved against the CI run of c2aef0b by up to 1.3 ps at tt_25C_1v80 and 5.0 ps at ss_m40C_1v71, and not at all at ss_125C_1v71. At this corner the compares alternate by about 4 ps from cycle to cycle in lock, so where a cycle's edges fall against the time points moves which way each compare goes. The lock figures at ff_m40C_1v89 therefore carry about 2.5 ps of numerical spread, against the 10 ps `lock_hold` limit, whatever the run's time step; the 8.59 ps of the stop at 252 ns is the value the bench as committed gives. Where the alternation comes from (the pump's smallest pulses, the detector's reset, or the time step against edges a few picoseconds apart) was not traced.

## Compares that wander at 25 ps after the crossing repairs

After the repairs of the crossings (the edge detector's device-set pulse and the detector's wider reset pull-ups), the CI run of 87eb874 read `lock_hold` 11.3 ps at ss_m40C_1v71 against 10, with compares that moved by 3 to 10 ps from one cycle to the next in lock while `vctrl` changed by under 0.1 mV a cycle. The period of `a` itself, which depends on the reference and the launcher alone, moved by up to 5 ps from cycle to cycle, so the error was the integration's and not the loop's. At tt_25C_1v80 the same bench on the way gave a period spread of `a` of 0.2 ps on 8c8ed90, 1 ps with the new edge detector (7df1d0c) and 2 ps with the detector's reset as well (ac7481c), and `lock_hold` 0.5, 1.6 and 7.3 ps.

The closed deck of that CI run at ss_m40C_1v71 was run again to 350 ns with largest steps of 20, 15 and 10 ps, everything else unchanged (outside CI, one ngspice thread each, on a machine shared with other runs).

| largest step | spread of the period of `a`, compares 12 to 24 | `b` less `a` over compares 12 to 24 | analysis seconds |
|---|---|---|---|
| 25 ps (CI run of 87eb874) | -5.3 to 4.0 ps | 5.8 to 20.5 ps, back and forth | 1157 for 764 ns |
| 20 ps | -0.18 to 0.02 ps | 5.5 to 11.0 ps, rising smoothly | 487 |
| 15 ps | -0.08 to 2.7 ps (compare 12 only) | 2.1 to 12.1 ps, rising smoothly | 575 |
| 10 ps | -0.57 to 0.35 ps | 5.4 to 12.2 ps, rising smoothly | 709 |

The same deck at tt_25C_1v80 to 520 ns with a 10 ps step gave a spread of 0.1 ps and a `b` that settles by 0.57 to 0.15 ps a cycle, against 2.7 ps of spread at 25 ps.

Fix: every transient of the loop bench (the closed run, the held run and the steady launches) runs with a largest step of 20 ps. The loop's own slow settling of about 0.3 ps a cycle at ss_m40C_1v71 is still seen in every run.

In the CI run of 10103c7, at 20 ps, the compares settle smoothly at ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89 (`lock_hold` 0.3, 0.4 and 1.2 ps). At tt_25C_1v80 they still alternate by about 3 ps from cycle to cycle from about 400 ns on (`lock_hold` 5.9 ps), where the 10 ps run above was smooth to its end at 520 ns. A 10 ps step makes a closed run about one and a half times as long (709 against 487 s in the runs above), which would put the closed run at ff_m40C_1v89 near 46 minutes in CI (30.8 at 20 ps) and CI past its 60-minute bound, so the remaining spread at tt is left in the figure, within the 10 ps limit.
