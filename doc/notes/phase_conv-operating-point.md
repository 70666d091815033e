# Phase converter: an operating point under vss

In the run of `.ci/run` on a clean clone of d08e98a, the loop bench at tt_25C_1v80 stopped at its modulation figure: "no whole cycle of v(xtop.xcore.p1) in the window". The held run, the line with `vbp` and `vbn` held at their mean in lock, had launched once. `p1` rose at 3.45 ns and never fell, against 21 edges in the same run of 3f8c849.

The held run starts from an operating point. In that operating point the ninth converter's tail sat at -13.4 V and both of its drains at -2.7 V, so `p9` and `p9b` were both high with the line at rest (`l9p` low, `l9n` high). `ret`, the buffered `p9`, was high from the start, so the launcher's edge-triggered reset never came. `x` stayed set and the line stopped after one launch. No part has such a state: the kit's models admit it as a DC solution far outside the supplies, and the transient then holds it. The same deck on the launcher of 3f8c849 found the tail at 0.123 V. The harmonic flop's NOR gate, which adds a small load on `x`, changed only the path of the operating point's search. The spacing sweep's sample 8 at 40 MHz fails in the same way, with a converter tail at -15 V (`signoff/pending`, `spacing_sweep`).

Two changes in the converter were tried and not kept:

- **A guess.** `.nodeset v(tail)=0.12` in the converter put the tail at 0.123 V in that held deck, and the held run then ran its 21 edges of `p1` at the times of the run of 3f8c849 (3.450, 10.750 and 16.132 ns for the first three). In the run of `.ci/run` on a clean clone of 9129329, which carried it, the held deck at tt had hold voltages 0.35 uV lower on `vbp` and 0.11 uV higher on `vbn`, and its operating point again put the ninth converter's tail at -13.405 V, so the loop bench stopped in the same way. In the same run the loop bench at ff_m40C_1v89 failed its correction check (step deviations -198.0, 7.2, 18.3, 13.5, 8.8 and 12.5 ps, the last rising) and the spacing bench's sample 20 stopped on an ngspice error in its corner search ("2.12263e+225, 2 out of range for ^"). Both had passed on d08e98a.
- **A held tail.** `.ic v(tail)=0.12` in the converter, which a transient's operating point keeps and the transient lets go, cleared both held decks. But it moved the line bench at tt by 8.2 MHz (`fout_max_mhz` 1990.453 to 1998.616) and 13.3 ps (`r_ps` 161.503 to 174.763) against the guess alone, because the line bench times the first launches, while the tail at the fast end of a band rests away from 0.12 V and takes nanoseconds to reach it.

The converter is as it was, and the held deck holds the eleven converter tails at 0.12 V in its own operating point. Its figures come from the window of the eighth launch on, about 90 ns in, long after the tails have settled. In the loop bench at tt with that deck (a design run on the circuits of 9129329, hold voltages as in that CI run), every tail starts at 0.120 V with `ret` low, the held run has its 21 edges of `p1`, and the bench reads `ripple_pp_ps` 1.147. The held deck of the run of d08e98a, on the converter as it is, with the same `.ic` line added, also runs its 21 edges of `p1` at the times above.
