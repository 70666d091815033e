# logic: a band too slow at its shortest, preset again for ever

At tt_25C_1v80 on transistors, with an 80 MHz reference and `start_band` 6 or 7, the loop neither locked nor failed. The filter's preset holds `vctrl` at 0.520 V at the minimum-delay end, above the `low` threshold by design, and there the line is longer than the period. Out of lock the sequencer read a lasting `harmonic` without `low` as a harmonic away from the minimum-delay end and preset the same band again at that end. The preset cleared the stall count and changed nothing, so the same decision came back about every 80 edges. The launcher's latch froze with every phase high, so `harmonic` read 1 in every cycle and no `up` pulse brought `vctrl` down to `low`.

Out of lock a lasting `harmonic` after a preset to the minimum-delay end now means that the band is too slow at its shortest, as `harmonic` with `low` already did. The search moves to the middle of the faster bands left, preset to the minimum-delay end, or fails in the fastest band left. After a preset to the maximum-delay end a harmonic without `low` still presets the same band to its minimum-delay end, once, and the next lasting harmonic there moves faster. In lock and with a forced band nothing changed.

The model missed the fault in three ways. The fits held no preset levels, so the model preset `vctrl` to the bottom of the control range, under the `low` threshold, and every harmonic after a minimum-delay preset came with `low`. The model also launched on every reference edge and never froze, and it read `low` straight from `vctrl` without the window's sense node of about 53 ns. The fit script now records the filter's preset levels (0.520, 0.548, 0.408 and 0.526 V at the minimum-delay end at tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89), the model reads the window through the sense node, and the logic bench's case `start_bands` starts the search from every band at 40 and 80 MHz at every corner. With the old sequencer and a launcher that freezes on a low time of `x` under three stage delays, it found neither lock nor failure in 3000 edges from bands 5 to 7 at tt_25C_1v80, 2 to 7 at ss_125C_1v71 and 3 to 7 at ss_m40C_1v71 at 80 MHz, and from band 7 at ss_125C_1v71 at 40 MHz. `cold_800` failed at both ss corners for the same reason, since the default band 3 is too slow there at 80 MHz, and so did `frequency_change`, `above_range` and, at the ss corners, `reach` at 85 MHz. With the new sequencer every start locks, with that launcher and with the launcher that holds a launch until `ph5` falls.
