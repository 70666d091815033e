# logic: restarts for ever on a reference slower than the monitor

The first sequencer restarted the calibration from the band in use every time the hold from `lost` was released, and left `FAIL` on a lost reference too. At 5 MHz the half period (100 ns) is as long as the monitor's trip time, so `lost` rose between nearly every pair of edges. The logic bench's 5 MHz case, built against the Verilated logic and run on the typical fit `tests/cases/model_typical.fit`, reported no calibration failure by 400 us with `lost` raised 3662 times. The search never left the preset, so it could never reach the slowest band's `high` either.

The sequencer now counts the edges that find `lost` raised since the previous edge, and the 8th of them without a lock in between is a calibration failure. A lost reference no longer leaves `FAIL`. A single stop and return counts one or two edges, so a reference that stops and returns still relocks. With the change every case of that bench passes on the typical fit, and the directed testbench holds the rule in its case `lost_repeated`.
