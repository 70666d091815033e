# logic: window flags ignored in lock

The sequencer examined `high` and `low` only before lock. A loop that locked past a threshold stayed there, and a later drift found no band change until `vctrl` hit the end of the range and the detector lost lock. A band forced past a threshold and released in lock is the plain case. The logic bench's new case `window_in_lock`, built against the sequencer of commit 8c8ed90, forced at each corner the band nearest the preset band whose 80 MHz lock point lies past a threshold, cleared `force` in lock and then drifted the line further out, and the band never moved: the runs ended with `vctrl` at 0.842 V (tt, threshold 0.791 V), 0.896 V (ss 125 C, 0.737 V), 0.687 V (ss -40 C, 0.654 V) and 0.920 V (ff -40 C, 0.866 V).

In lock the window flags now act once `high` without `late`, or `low` without `early`, has lasted 64 cycles, and the band moves by one towards the side of the flag, through a preset. A shorter excursion, as in the pull-in of a disturbance, is left alone. On commit 19279df the band moves at every corner 0.825 us after the release and the loop relocks with `vctrl` between the thresholds through the drift that follows.
