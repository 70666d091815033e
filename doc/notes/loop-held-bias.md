# Held run at an estimated bias

The loop bench's held run needs the mean `vbp` and `vbn` over the closed run's hold, so it could only start after the closed run, and at ff_m40C_1v89 it added 11 minutes to the bench in the CI run of b8be26c. To run it beside the closed run, its bias was taken from the replica's operating point at the estimated lock point (`vctrl_lock - fit_lock_error / kd` of the fit, 0.66445 V at tt_25C_1v80), which gave `vbp` 0.664451 V and `vbn` 0.824760 V, against the closed run's means of 0.663867 V and 0.824957 V.

The held deck of that CI run at tt_25C_1v80 was run again with only the two hold voltages changed. Against the held run at the means, the `modulation` measure read 3.83 ps peak-to-peak over its six cycles, and the closed run read 2.04 ps against it, where it reads 3.82 ps against the held run at the means. A bias 0.6 mV off moves the line's loop delay by about 7 ps, which moves `b` against the next `a` by as much, and the launch that follows `b` changes the pattern of the gaps by more than the bias ripple does.

Cause: the pattern of the twenty gaps in lock depends on where `b` falls against the next launch, so the held run must reproduce the closed run's mean loop delay to well under a picosecond, which an estimate cannot.

Fix: the held run stays after the closed run, at the closed run's means. It was shortened instead, to eleven edges (three cycles of places, the window of the recorded 1.06 ps floor), and the step response moved to a run of its own beside the closed run (doc/loop.md).

Later fix: the step response went back into the closed run, after the hold, because in CI its second run took as much of the machine as the closed run it was meant to shorten (the note "CI: bench minutes over the budget", third round). The closed run now stops halfway through the hold, writes `vbp` and `vbn` so far and goes on (`stop`, `wrdata`, `resume`), and the held run starts at the means over the first eight hold cycles, beside the rest of the hold and the step. The bench prints the held values' distance from the means over the whole hold. In a design run of the bench as committed with this note, at ff_m40C_1v89 outside CI, that was -37.5 uV on `vbp` and +12.5 uV on `vbn`, under a tenth of the 0.6 mV above, and `ripple_pp_ps` read 2.43 ps.

