# Loop gain held flat by band-switched filter plates

`loop_bandwidth` (`bw_ratio_max` at most 0.05, which is `beta` at most 0.268 for the first-order sampled loop) failed at every corner with the band-weighted pump: `beta` ran from 0.051 to 0.692 over the bands and both ends of the control range on the fits made at commit 2fa8815. The line's delay gain grows about as `1 + 0.67 code` with the band, because the band loads are binary plates on a fixed load, while the pump's legs fell only from 17 units at band 0 to 10 at band 7.

## What was built

The pump has one leg of 10 units in every band, still mirrored from `vbn`, and no band input. The filter scales both capacitors with the band instead: binary plates on `b0`, `b1` and `b2` of 0.67, 1.33 and 2.67 times the base, on `Cs` and on `Cp` alike, so that `Cs / (Cs + Cp)` and with it the slew of `vctrl` in the band search stay the same in every band. The plates are the kit's `cap_mim_m3_1`, and each plate's bottom plate is grounded by an nmos while its band bit is high. The share switch has a segment for each band bit, weighted like the plates and with its own half-size dummies, so the switch conductance follows `Cs`. The preset divider is lower in resistance and draws current only under preset, and the preset switches on `vctrl` are wider.

| item | band 0 | band 7 |
|---|---|---|
| `Cs`, pF | 0.398 | 2.169 |
| `Cp`, pF | 3.142 | 17.091 |
| `Cs / (Cs + Cp)` | 0.112 | 0.113 |
| share left undone at the pulse's end, % | 0.77 | -0.18 |
| preset time constant, ns | 10.8 | 52.8 |

The figures are from a design run of the fit's capacitor, share and preset decks at tt_25C_1v80 on the circuits of this change (the decks cut from `benches/fit.sh`, run folders under `/tmp`, not kept). At ss_m40C_1v71 the same decks gave 0.442 and 3.534 pF in band 0, 2.439 and 19.222 pF in band 7, a share residual within 0.75% in every band, and preset time constants from 12.8 ns (band 0) to 64.2 ns (band 7), so the sequencer's 800 ns hold is twelve time constants or more. The share switch of the first filter alone (about 1.5 kohm) would have had a time constant of about 3 ns against band 7's `Cs`, longer than the 2.35 ns pulse.

The drawn capacitance is 17 unit plates of 22.2 by 22.2 um for `Cp` (8380 um2) and 1030 um2 for `Cs`, 9410 um2 of MIM in all, about a 97 um square before spacing. Stacking `cap_mim_m3_2` over it would halve that, and it was not needed.

## Choice of the base and the pump current

The line's gain rises by 55% at most after extraction, so `beta` is held to 0.17 at most on the schematic. On the committed fits, band 0's pump table with `Cs + Cp` scaled by `1 + 0.67 code` gave at most 0.206 (band 5 at the top of the range at ss_m40C_1v71) with 17 units and the first filter's 4.55 pF at tt. The pump current over `Cs + Cp` therefore had to fall to 0.82 of that. Fewer units let the base shrink, but the static error grows as the current falls (the note "Pump leg count and static error"), so 10 units were taken with a base of 3.54 pF at tt (0.78 of the first filter). That puts `beta` near 0.16 at worst by the same scaling, and band 7 at 19.3 pF rather than the 17 pF that a 3 pF base would have given. The measured `beta` of every corner is in the fits of `model/fits`.

The switch junctions of the share segments put about 0.09 pF on `vs` in every band. With the first `Cs` plate of 13.7 um this made `Cs / (Cs + Cp)` 0.129 in band 0 and 0.116 in band 7, so the base `Cs` was cut to 12.4 um, which brings both to 0.112.

## Plate switching

The band changes only while the sequencer holds the filter in preset, so a plate's charge never lands on a locked loop. An open plate's bottom node floats and follows `vctrl`. It can fall below ground by at most the control range after the plate opens, which keeps the switch's junction under 0.5 V forward and its current far below the pump's.
