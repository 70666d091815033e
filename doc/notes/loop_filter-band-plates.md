# Loop gain held flat by band-switched filter plates

`loop_bandwidth` (`bw_ratio_max` at most 0.05, which is `beta` at most 0.268 for the first-order sampled loop) failed at every corner with the band-weighted pump: `beta` ran from 0.051 to 0.692 over the bands and both ends of the control range on the fits made at commit 2fa8815. The line's delay gain grows about as `1 + 0.67 code` with the band, because the band loads are binary plates on a fixed load, while the pump's legs fell only from 17 units at band 0 to 10 at band 7.

## What was built

The pump has one leg of 10 units in every band, still mirrored from `vbn`, and no band input. The filter scales both capacitors with the band instead: binary plates on `b0`, `b1` and `b2` of 0.67, 1.33 and 2.67 times the base, on `Cs` and on `Cp` alike, so that `Cs / (Cs + Cp)` and with it the slew of `vctrl` in the band search stay the same in every band. The plates are the kit's `cap_mim_m3_1`, and each plate's bottom plate is grounded by an nmos while its band bit is high. The share switch has a segment for each band bit, weighted like the plates and with its own half-size dummies, so the switch conductance follows `Cs`. The preset divider is lower in resistance and draws current only under preset, and the preset switches on `vctrl` are wider.

| item | band 0 | band 7 |
|---|---|---|
| `Cs`, pF | 0.378 | 2.149 |
| `Cp`, pF | 2.970 | 16.920 |
| `Cs / (Cs + Cp)` | 0.113 | 0.113 |
| share left undone at the pulse's end, % | -0.55 | -0.39 |
| preset time constant, ns | 9.7 | 52.0 |

These are the tt_25C_1v80 figures of the committed fits (`make fits`, logs in `build/fit/CORNER/fit.log`). The first filter's share deck, run at tt_25C_1v80 on commit db85a28, leaves 1.11% undone. Over the four corners the share now leaves at most 0.78% undone in any band (ss_m40C_1v71), the sign showing a slight overshoot, and the preset's time constant is at most 70.8 ns (ss_125C_1v71, band 7), so the sequencer's 800 ns hold is eleven time constants or more. The share switch of the first filter alone (about 1.5 kohm) would have had a time constant of about 3 ns against band 7's `Cs`, longer than the 2.35 ns pulse.

The drawn capacitance is three plates of 21.5 by 21.5 um and 14 unit plates of 22.2 by 22.2 um for `Cp` (8290 um2) and 1020 um2 for `Cs`, 9310 um2 of MIM in all, about a 97 um square before spacing. Stacking `cap_mim_m3_2` over it would halve that, and it was not needed.

| corner | `beta` min, max | `bw_ratio_max` | static error, ps |
|---|---|---|---|
| tt_25C_1v80 | 0.069, 0.114 | 0.019 | 35.6 |
| ss_125C_1v71 | 0.041, 0.098 | 0.016 | 47.1 |
| ss_m40C_1v71 | 0.086, 0.166 | 0.029 | 38.4 |
| ff_m40C_1v89 | 0.080, 0.121 | 0.020 | 46.9 |

`beta` and `bw_ratio_max` are from `yanvel-model figures` on the committed fits, the static error from the pfdcp bench (worst of band 0 and band 7 at the three control points, design runs of `signoff sim signoff/yanvel.toml pfdcp --corner CORNER` on commit 073f43a).

At the loop bench's preset bands at 80 MHz (`benches/loop_presets.txt`), `beta` is now 0.093, 0.079, 0.125 and 0.096 at tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89, against 0.238, 0.155, 0.245 and 0.337 before, and the model counts 56, 67, 39 and 52 cycles from a line 100 ps short to within 0.5 ps of lock (`yanvel-model lockpoint` on the committed fits), so the closed transistor run needs more settling cycles than before.

## Choice of the base and the pump current

The line's gain rises by 55% at most after extraction, so `beta` is held to 0.17 at most on the schematic. Computed from the tables of the fits made at commit 2fa8815, band 0's pump table with `Cs + Cp` scaled by `1 + 0.67 code` gives at most 0.206 (band 5 at the top of the range at ss_m40C_1v71), with 17 units and the first filter's 4.55 pF at tt. The pump current over `Cs + Cp` therefore had to fall to 0.82 of that. Fewer units let the base shrink, but the static error grows as the current falls (the note "Pump leg count and static error"), so 10 units were taken. A first base of 3.55 pF at tt gave `beta` from 0.0385 (band 0 at the bottom of the range at ss_125C_1v71) to 0.164 (band 7 at the top at ss_m40C_1v71) in a first set of fits (`make fits` on commit e6720d5, not committed), under the plan's lower target of 0.04. The base was then cut to 3.35 pF at tt, so that the plates with the base's own switch junctions make the total follow `1 + 0.67 code` closely, which gave the figures above. Band 7 is 19.1 pF at tt rather than the 17 pF that a 3 pF base would have given.

The switch junctions of the share segments put about 0.09 pF on `vs` in every band. With the first `Cs` plate of 13.7 um this made `Cs / (Cs + Cp)` 0.129 in band 0 and 0.116 in band 7, so the base `Cs` was cut, to 12 um with the final base, which brings both to 0.113.

## Plate switching

The band changes only while the sequencer holds the filter in preset, so a plate's charge never lands on a locked loop. An open plate's bottom node floats and follows `vctrl`. It can fall below ground by at most the control range after the plate opens, which keeps the switch's junction under 0.5 V forward and its current far below the pump's.
