# Loop bench: hold error scattering from cycle to cycle at ss -40 C

`lock_hold` (the spread of the detector error over the 16 hold compares, at most 10 ps) read 7.1 ps at ss_m40C_1v71 in the run of `.ci/run` on 54edce5, 9.3 on 3f8c849, 12.1 on d08e98a and 9.6 on 9129329. It fails on the circuits of d08e98a, which are the present ones. The same scatter failed the loop bench's correction check at ff_m40C_1v89 in the run of 9129329 (step deviations 7.2, 18.3, 13.5, 8.8 and 12.5 ps, where each one after the peak must be smaller).

In the full-form closed run of d08e98a at ss_m40C_1v71, the error `b - a` over cycles 38 to 54 reads 14.8, 12.8, 15.1, 16.2, 15.3, 19.9, 13.8, 17.5, 15.2, 19.6, 11.6, 22.0, 17.2, 10.0, 22.1, 16.1 and 15.0 ps. This is a slow rise of about 4 ps with jumps of up to 12 ps between neighbouring cycles, in a pattern of about three cycles. Over the same cycles:

- The `a` edge stays within about ±0.8 ps of 1208 ps after the reference.
- `vctrl` moves by tens of microvolts.
- `vbp` and `vbn` at the reference edge change by under 40 uV from one cycle to the next. Through the line's gains (6.0 and -28.1 ns/V) that gives well under 2 ps.

In that run's held run at the same corner, with `vbp` and `vbn` held by the bench, `p10` comes 7150.9, 7153.6, 7151.6, 7150.8, 7149.9, 7149.1, 7149.2, 7148.3 and 7149.5 ps after the reference over launches 2 to 10. From the fourth launch on, with the same simulator settings, no two neighbouring launches differ by more than 1.2 ps.

So the scatter comes with the loop's own activity within a cycle, not with the line alone, nor with a numerical floor of the line's run. Two candidates:

- the detector's and the pump's kicks on the bias while the last stages drive `b`, 15 ps after `a`;
- the time steps that those kicks force.

Neither has been told apart yet. A closed run at reltol 1e-4 was started, and stopped before it ended. The row stays a gate, and the circuits or the bench must bring it back under 10 ps.
