# Loop gain held flat by band-switched filter plates (worked out, not built)

`loop_bandwidth` (`bw_ratio_max` at most 0.05, which is `beta` at most 0.268 for the first-order sampled loop) fails at every corner: `beta` runs from 0.05 to 0.69 over the bands and both ends of the control range. This note works out the second way of making `beta` follow the band, after the decoded pump of the note "Loop gain across the bands". Nothing in the circuits was changed.

## Where the spread comes from

`yanvel-model` on the committed fits (`model/fits/`, made at commit 2fa8815) gives the largest `beta` of each band over the four corners and both range ends, every one of them at ss_m40C_1v71 at the top of the range (0.7 V):

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| largest `beta` | 0.192 | 0.316 | 0.412 | 0.504 | 0.568 | 0.634 | 0.668 | 0.692 |

The line's delay gain grows as `1 + 0.67 code` with the band code, because the band loads are binary plates on a fixed load, while the pump's legs fall only from 17 units at band 0 to 10 at band 7. The smallest `beta` is 0.051, band 0 at the bottom of the range at ss_125C_1v71.

## Plates on `vctrl` switched by the band

`beta = 2 K_D I_cp / (Cs + Cp)`, so plates added to `Cp` as the band rises take out the band's part of the spread without touching the pump current, which sets the static phase error. Binary plates on `b0`, `b1` and `b2` cannot do it: they add capacitance in proportion to the code, and the curve above is concave, so holding band 7 to the same `beta` as band 1 needs a plate on `b0` of under 0.04 of `Cs + Cp` and one of over 0.32. Plates switched on a thermometer decode of the code can. With the pump's `kbase` lowered from 10 to 8 legs (15 units at band 0, 8 at band 7) and four plates switched by `code >= 1`, `>= 2`, `>= 3` and `>= 4`, of 0.32, 0.38, 0.36 and 0.58 times today's `Cs + Cp` (1.46, 1.73, 1.64 and 2.64 pF at tt), the largest `beta` of every band falls to 0.17 to 0.21, and `Cs + Cp` reaches 12 pF at bands 4 to 7, the top of the plan's budget of 4 to 12 pF. Without the pump change the plates would have to reach 15 pF. The pump change raises the charge part of the static error by 17/15 at band 0.

## Why it was not built

The same change brings `beta` at the loop bench's preset bands from 0.238, 0.155, 0.245 and 0.337 (tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71, ff_m40C_1v89) to about 0.12, 0.10, 0.16 and 0.11. The settling count from 50 ps to 5 ps then rises from 9, 14, 9 and 6 cycles to 18, 22, 14 and 21, which lengthens each closed transistor run by 5 to 15 reference cycles, about 11 minutes at ff_m40C_1v89 on one core, while `.ci/run` already runs past its 40 minutes. A flat `beta` is held down by its worst case, band 0 and band 7 at the top of the range at ss_m40C_1v71, so the typical corner ends well under the bound. The corner and range spread (0.051 to 0.192 within band 0 alone) is what is left, and the pump's tracking of the stage current does not take it out.

Before this is built, the loop bench needs a start that does not pay for a low `beta` with its settling count, and the pfdcp bench needs to measure the static error in the band with the least pump current, which it does not today (it holds band 0).
