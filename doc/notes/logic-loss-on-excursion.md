# logic: lock dropped on a disturbance the loop pulls in

The loss rule cleared lock on the fourth consecutive cycle with `early` or `late`, and the sequencer then preset the filter and searched again from the band in use. A single missing reference edge or a reference step of 3% leaves the detector's error above the lock window for 14 to 44 cycles while it decays at the loop's rate, so each of them dropped lock while the error was already falling and took the output through a whole preset and relock. An edge late by 30% of a period gives only 3 to 11 bad cycles, but it raises `harmonic` for one edge, which restarted the search too (the note "status bits set by the wrong event"). The logic bench's new case `short_excursion`, built against the sequencer of commit 8c8ed90, found a preset after every one of the six disturbances (three kinds at 80 and 40 MHz) at all four committed fits, and `lock_loss` (80 to 72 MHz) presets at every corner too.

In lock the detector now counts a bad cycle up and a clean one down, and lock falls when the count reaches 128, which is three times the longest pull-in seen. A loss of lock no longer presets. It sets the status bit, restarts the count and leaves the sequencer in `TRACK` out of lock, where the window flags act at once, so a loop that can recover in its band relocks there and one that has run against a window threshold moves the band. If neither comes within 1024 cycles, a new calibration starts, and a second stall fails it. On commit 19279df every disturbance of `short_excursion` keeps lock at every corner, with no preset and no band move, and `lock_loss` holds lock in its band. The case `sustained_error` shows that a reference the band cannot follow still clears lock: 3.29 us after the step to 40 MHz with the band forced (the count of 128), and 1.8 to 2.0 us without, where the window in lock moves the band first.
