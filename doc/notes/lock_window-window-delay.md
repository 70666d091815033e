# lock_window: window clock too early behind the detector

Driven through the detector (`pfd` with its reset, the pump attached as in the loop, `a` and `b` through two-inverter drivers from 1 kohm sources), the lock window set both `early` and `late` at every phase error from 0 to 500 ps at tt (`benches/blocks/lock_window_tb.sp`, run `build/circuits2/lw_before_tt`). With `a` and `b` on the same edge, `up` rose 203 ps after `a` and fell 376 ps after it, and the window clock `ack` rose 445 ps after `a`. The sampling flop needs more than the 69 ps left between them, so it took `up` as still high. The earlier block bench drove `up` and `dn` 80 ps after its edge from ideal sources and never saw the detector's delay from `a` to `up` or its reset pulse.

The middle three stages of both window delay chains were lengthened from l=0.38 to l=0.5, which moves `ack` and `bck` to about 610 ps after their edge at tt. The block bench now drives the real detector and pump, steps the error by 25 ps from 0 to 500 ps with `a` first and then with `b` first, and reads the flags just before the next compare.

| corner | `up` rises, ps | `up` ends at zero error, ps | `ack`, ps | window, ps | flags at zero error |
|---|---|---|---|---|---|
| tt_25C_1v80 | 203 | 376 | 610 | 137.5 | none |
| ss_125C_1v71 | 275 | 497 | 820 | 187.5 | none |
| ss_m40C_1v71 | 265 | 475 | 790 | 162.5 | none |
| ff_m40C_1v89 | 158 | 295 | 450 | 87.5 | none |

Times are from the rising edge of `a`. The window is the error at which the flag first sets, between two 25 ps steps, and is the same with `a` first (`late`) and with `b` first (`early`) at every corner. The flop takes up the rest of the time from the end of `up` to `ack`, 67 ps at ff and 153 ps at ss -40 C. Every flag switches once over the steps, and the flag of the other side stays clear. Runs: `tools/sim CORNER benches/blocks/lock_window_tb.sp build/circuits2/lw_CORNER`, and `build/circuits2/lw_l0.5_tt` for the first tt run of the new length.
