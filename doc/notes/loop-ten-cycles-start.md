# Ten cycles out of lock at ss_125C_1v71

The first run of the loop bench's two-run form at ss_125C_1v71 (design run of `signoff sim` with `LOOP_FORM=two_run` on commit ee35c09) gave ten transistor cycles that were not in lock. Their four compares before the step read -35.9, -0.1, 16.6 and 21.4 ps, where the full closed run of the same corner holds at 10.9 ps, so `ten_lock_drift_ps` was 57.3, `ripple_pp_ps` 16.7 (0.87 in the full form), `seam_error_ps` 33.0 (24.5) and `model_error_pct` 14.3 (3.5), since the step response was taken from the mean of those four compares. The count check also failed, with 11 output periods in the reference cycle before the step and 9 in the one after it. At ff_m40C_1v89 the same form had read within 1 ps of the full form.

The run was started from the running delay of the fourth launch of a steady run, and the logic releases the launcher on edge 3, so the four compares followed the second to the fifth launch of a line started from rest. At ss_125C_1v71 the running delay still moves by tens of picoseconds over those launches, more than the loop corrects in four cycles. The steady run already showed it (11879.3 and 11887.8 ps for the third and fourth launch), and the compares that the rerun below makes before the detector leaves reset, at a fixed `vctrl`, move from -43.9 to 6.5 ps between the second and the fifth launch.

The count was taken between reference edges. The last output edge of a launch follows `b`, which lies a few tens of picoseconds after the next reference edge in lock. The 200 ps step moves that reference edge past it, so the edge was counted in the cycle before the step.

Fix: in the ten cycles the bench drives the band and `launch_rst` from the operating point on, as the held run does, so the line launches from edge 0 and the four compares follow its sixth to ninth launch. The logic is still programmed and in manual mode, and its own band and `launch_rst` are checked. The start comes from the seventh launch of an eight-launch steady run, and the count from one rising edge of `p1` to the next. Run again at ss_125C_1v71 on the same commit with these changes, the four compares read 8.7, 8.5, 9.8 and 10.1 ps (`ten_lock_drift_ps` 1.6), `ripple_pp_ps` 1.63, `seam_error_ps` 21.5, `model_error_pct` 3.2, and every one of the ten cycles held ten output periods.
