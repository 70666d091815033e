# logic: a search with no end above the range

For references above the specified range at ss 125 C the band search neither locked nor failed. At 100 MHz band 0's lock point lies above the `vc_window` high threshold and band 1 has none (its shortest delay is longer than the period), so `high` moved the search to band 1, `low` with `late` sent it back to band 0 at the maximum-delay end, and the two alternated for as long as the run lasted. At 120 and 130 MHz band 0 stayed at the preset with `low` and `early` and never moved: the detector's range ends at the share slot, and at that corner the share's delay and width add up to 8.8 ns, more than the 8.3 ns period at 120 MHz, so the pump gets no time to act. The logic bench's new case `above_range`, built against the sequencer of commit 8c8ed90, found neither lock nor calibration failure by 20 us at 100, 120 and 130 MHz at ss_125C_1v71.

The search now keeps the range of bands that can still lock and moves to the middle of what is left, so two adjacent bands found too fast and too slow close the range and fail the search. A `TRACK` of 1024 cycles with neither lock nor restart fails it too. On commit 19279df every reference from 90 to 150 MHz ends at every corner within 11 us, in lock in a band that has a lock point or in calibration failure (at ss 125 C failure at 100, 120, 130 and 150 MHz after 3.6, 10.5, 9.7 and 1.6 us).
