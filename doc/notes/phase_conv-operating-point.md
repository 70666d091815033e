# Phase converter: an operating point under vss

In the run of `.ci/run` on a clean clone of d08e98a, the loop bench at tt_25C_1v80 stopped at its modulation figure: "no whole cycle of v(xtop.xcore.p1) in the window". The held run, the line with `vbp` and `vbn` held at their mean in lock, had launched once. `p1` rose at 3.45 ns and never fell, against 21 edges in the same run of 3f8c849.

The held run starts from an operating point. In that operating point the ninth converter's tail sat at -13.4 V and both of its drains at -2.7 V, so `p9` and `p9b` were both high with the line at rest (`l9p` low, `l9n` high). `ret`, the buffered `p9`, was high from the start, so the launcher's edge-triggered reset never came. `x` stayed set and the line stopped after one launch. No part has such a state: the kit's models admit it as a DC solution far outside the supplies, and the transient then holds it. The same deck on the launcher of 3f8c849 found the tail at 0.123 V. The harmonic flop's NOR gate, which adds a small load on `x`, changed only the path of the operating point's search. The spacing sweep's sample 8 at 40 MHz fails in the same way, with a converter tail at -15 V (`signoff/pending`, `spacing_sweep`).

The converter now carries `.nodeset v(tail)=0.12`, a guess that starts the search where the tail settles with the line at rest (0.123 V at tt). The held deck of that run then found the tail at 0.123 V and ran its 21 edges of `p1`, at the same times as in the run of 3f8c849 (3.450, 10.750 and 16.132 ns for the first three). On the same commit at tt, the line bench moved by at most 0.55 MHz (`fout_max_mhz` 1989.902 to 1990.453) and 0.47 ps (`r_slow_ps` -24.789 to -24.324; `r_ps` 161.052 to 161.503). The launch bench's sixteen cases were unchanged. The fits were made again on the converter with the guess.

A `.nodeset` line is no element, so the circuit check lets it through.
