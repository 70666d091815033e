# logic: band moves outside the filter's preset

With the loop filter's plates switched by the band bits, the band may change only while the filter is held in preset, and the preset must then last its whole time. The sequencer did not keep to this. A move of the band search (up on `high`, down on `low` or on a harmonic at the minimum-delay end) changed the band on the same edge that raised `preset`, so the band and preset flops switched together in no set order. A forced band followed `band_override` on the next edge in every state: in lock, in manual mode, and on the last edge of `LAUNCH`, where `preset` falls. A `start_band` written late in the first preset moved the band with fewer than 64 cycles of preset left.

The closed loop of the model now counts every band change that does not have `preset` on both sides of its edge, and every one that `preset` does not outlast by 64 cycles. On the committed fits the logic bench's new checks (run by `bash benches/logic.sh` on a copy of commit 2b51ed0 with the old sequencer) failed 24 times with the sequencer of commit db85a28: every search case at every corner (`cold_800`, `cold_400`, `frequency_change` and `reach`, 1 to 19 moves outside preset each) and the new case with a forced band written in lock (`force_change`), which moved the band under the locked loop, and lock fell only 10 cycles after the write. The directed testbench's edge monitor counted 15 moves outside preset.

The band now moves only on an edge from `HOLD`, `PRESET`, `LAUNCH` or `FAIL` that stays in the preset, and each move in `PRESET` or `LAUNCH` starts the preset time again. A move decided in `TRACK` enters `PRESET` first and changes the band one edge later, which adds one cycle to each band move of the search. A new forced band in `ARM` or `TRACK` restarts calibration in it, and one in manual mode goes through a single preset edge before manual mode goes on. Manual mode keeps its immediate start, on which the closed run of the loop bench relies, so there the filter does not settle at the new plates. Every plate check of the logic bench passes with the change (design run of `signoff sim` at tt_25C_1v80 on commit 2b51ed0), and the directed testbench holds the rules in its case `force_change`.
