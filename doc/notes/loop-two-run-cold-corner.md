# Two-run form at ss_m40C_1v71

The first run of the two-run form at ss_m40C_1v71 (design run of `signoff sim` with `LOOP_FORM=two_run`, the bench of commit 0c889de) failed on two of its checks.

The count read 9, 10, 10, 10, 11, 9, 10, 10, 10 and 10 output periods in the ten line cycles, each taken from one rising edge of `p1` to the next. At this corner the delay from a phase edge to its output edge is 568 ps, almost a stage (608 ps), so the output edge of a launch's last phase (`p10b`, which follows `b`) lands after the next launch's `p1` in some cycles and before it in others. The output had ten periods in every launch. The cycles are now taken from `p1` moved by the delay from the first `p2` rising edge to its output edge, and on the waveforms of that run, and of the two-run runs at ff_m40C_1v89 and ss_125C_1v71, every cycle then reads 10.

The fitted behavioural line ran 9.2 ps faster than the transistor line at the lock point (12456.7 against 12465.9 ps), over the 5 ps that the check allows, while its gain was within 1.0% (31.03 against 30.73 ns/V). The offset here is 224 ps, against -40 at ff_m40C_1v89 and 109 at ss_125C_1v71 (1.0 and -1.9 ps off). Each stage is an exponential lag, and a stage that has not quite reached its level by the next launch crosses earlier, by more where its time constant is longer, so the loop delay is not exactly linear in the offset. One more steady run of the fitted line now corrects the offset again before the settling run starts. A clamped ramp for each stage, which would keep no memory, did not find an operating point in a first try and was not pursued.

The settling run of the same bench gave `lock_error_ps` 13.99, `lock_drift_ps` 5.77 and `lock_flag` 1, and the ten cycles `seam_error_ps` 54.3, `ripple_pp_ps` 1.26, `power_mw` 5.177 and `model_error_pct` 10.4, against 15.20, 7.04, 1, 49.4, 1.77, 5.177 and 7.9 in the full form.

Run again on the same corner with both changes, the count read 10 in every cycle and the fitted line ran 0.04 ps from the transistor line (offset 229.0 ps after the second correction, gain 0.8% off). The settling run then gave `lock_error_ps` 14.25, `lock_drift_ps` 6.02 and `lock_flag` 1, and the bench took 5.8 minutes.
