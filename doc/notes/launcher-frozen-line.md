# Line frozen by a short launch low pulse

With `vctrl` at the filter's minimum-delay preset (0.5195 V at tt) and an 80 MHz reference, the line of bands 6 and 7 is longer than a period. The launcher set `x` on every reference edge and cleared it when `ph9` rose, so `x` was low only for the rest of the period: 2.8 ns in band 6 and 1.7 ns in band 7. Such a pulse shrinks in every slow stage and dies before `ph9`. Every phase then stayed high, `ph9` never rose again and the launcher's edge-triggered reset never came, so the line froze with `x` high. No detector compare followed, `vctrl` stayed at the preset above the `low` threshold, and `harmonic` read 1 in every cycle because `ph5` was stuck high. The sequencer took that as a harmonic without `low` and preset the same band again, which repeated for ever with no clock, no lock and no calibration failure.

The launch bench (`benches/launch.sh`, row `line_running`) holds the filter in preset and counts the rising edges of `ph9` over the last three of six reference cycles in every band at 80 and 40 MHz. On the former launcher at tt it found 0 edges in bands 6 and 7 at 80 MHz and 3 in every other case (commit 857fb8f with the bench added).

The model launched on every reference edge and took a `b` more than a period late as a full period of error, and it read `low` from `vctrl` without the window's sense filter, so its `frequency_change` case passed. The loop bench always started from the preset band, and the line bench checked `harmonic` only with the line at 0.5 and 0.75 of a period.

The launcher now arms a launch on the reference edge and sets `x` once the launch is armed and `ph5` is low, and the rise of `x` clears the arming through a pulse longer than the set pulse. A launch whose edge finds `ph5` still high waits for it to fall, so `x` is low for at least the six stages from `x` to `ph5`. In lock `ph5` falls about a fifth of a period before the edge, so nothing changes there. A line too slow for the reference runs at its own pace, one launch at each fall of `ph5` (16.8 ns apart in band 6 at tt at 80 MHz, 180 ps after `ph5` falls), with every `a` ahead of the `b` before it, so the detector asks for less delay. The set path from `ref` to `x` is 140 ps longer, which moves `a` and `b` together, and the reset path is unchanged.

A line that runs at its own pace no longer keeps `ph5` high at every reference edge, since an edge can fall early in a launch, with `x` high and `ph5` not yet risen. In the CI run of `.ci/run` on 3f8c849 the line bench's `harmonic_three_quarter` read 0 at ss_m40C_1v71 for that reason (`harmonic_set` missed), where the flag at the seven edges of the run read 1, 1, 0, 0 in turn. The harmonic flop now samples `ph5` or `x`, which is high from a launch to its `ph5` fall, so a free-running line reads 1 at every edge. In lock `x` is low at the edge, and the edge's own set reaches `x` 234 ps after the reference (launcher testbench at tt), long after the flop has closed. Rerun on the decks of that CI run with the new launcher, `harmonic_three_quarter` read 1 and `harmonic_half` 0 at every edge at the four corners (design runs outside CI).

The sequencer also takes a lasting `harmonic` after a preset to the minimum-delay end as a band too slow at its shortest and moves to the faster bands left, as it did for a harmonic with `low` (the note "Harmonic at the minimum-delay end without low").
