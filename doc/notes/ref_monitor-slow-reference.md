# ref_monitor: a 5 MHz reference reads as lost

The logic bench's reach case drives a 5 MHz reference, far below the slowest band at every corner, and expects the logic to end in calibration failed. In the model at the test fit `tests/cases/model_typical.fit` and at development fits of all four corners made from the delay tables, every one with a monitor time of 100 ns (no longer than the half period), the logic never left hold: the monitor raised `lost` 3662 times in 400 us and no calibration ran.

The monitor is recharged by both edges of the reference, so a 50% reference at 5 MHz leaves it 100 ns between edges. Its trip time is 69 to 133 ns over the four corners, so at any corner whose trip time is under 100 ns `lost` rises in every half period. `lost` sets the logic's hold asynchronously, and hold is released only two edges after `lost` has gone, so the sequencer stays in hold and reports a lost reference instead of a calibration failure. A reference that is below every corner's reach and still clears the monitor at every corner must lie between 7.3 MHz (a half period of 69 ns) and 12.3 MHz (the lowest output, 123 MHz at ss -40 C), and 5 MHz is outside that span.

A second check at 10 MHz, whose 50 ns half period clears the monitor at every corner, checks that the sequencer ends in calibration failed for a reference out of reach. It passed at the test fit and at the four development fits.

The sequencer already counted edges that found `lost` raised and failed the calibration on the 8th, but it cleared the count in `HOLD`, which a 5 MHz reference never leaves. The count now runs in `HOLD` as well once `run` is set, and is cleared when the hold is released there, so the 8th such edge from reset fails the calibration. The directed case `slow_reference` holds `lost` over every edge from reset and sees `cal_fail` on the 9th edge (the first comes before the hold's reset release). The logic bench's `fails_at_5mhz` then passed at all four committed fits, and its failures fell from 7 to 5 (`bash benches/logic.sh` on the committed fits).
