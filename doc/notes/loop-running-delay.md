# Running loop delay against the fitted lock point

The first runs of the loop bench on the present circuits started `vctrl` 75 ps of loop delay short of the lock point that `yanvel-model lockpoint` gives from the block fit. The second compare then read -179 ps at tt_25C_1v80 (band 2) and -665 ps at ss_125C_1v71 (band 1), against a lock error near zero once the loop had settled, so the start was three to nine times as far out as intended and neither run had settled within its hold.

Two causes were found. The fit measures the loop delay `20 d + r` of a single launch from an idle line. In an open-loop run with `vctrl` forced at the fitted lock point of tt_25C_1v80 (0.6527 V) and a launch on every reference edge, the first launch took 12430 ps and the next three 12234, 12243 and 12246 ps, so a running line is about 185 ps faster than the single launch that the fit records. The fit also interpolates the delay linearly between points 95 mV apart on a convex curve, which put the single-launch delay at the fitted lock point 93 ps above the value that the run gave. The closed loop at tt settled at `vctrl` 0.664 V, 11 mV above the fitted lock point.

The loop bench now runs five launches at the reference rate at the fitted lock point before the closed run and places the start from the running delay of the fourth launch with the fit's gain (`fit_lock_error_ps`, -277.5 ps at tt_25C_1v80). The first compare of the closed run still sees the slower first launch, so the start error is read on the second compare. The fit itself is unchanged. A fit of the delay on a running line, with more points near the lock point, would move the model's lock point onto the transistors' own.

Runs: `build/loop/tt_25C_1v80` and `build/loop/ss_125C_1v71` (first runs, `cycles.txt`), `build/loop/tt_run/steady.txt` (the five launches).
