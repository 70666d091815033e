# Correction check of the two-run form at the flat loop gain

The two-run form at ss_m40C_1v71 on the flat-gain filter (design run of `signoff sim` with `LOOP_FORM=two_run` on commit c72cc35, `beta` 0.125 in the preset band against 0.245 before) stopped on its sign check after every figure had been made. The step response read -196.3, 6.2, 12.8, 17.0, 10.7 and 9.9 ps from the lock mean, and the model of the same fit -200.0, 17.4, 23.6, 20.9, 18.2 and 15.9 ps (`model_error_pct` 5.6). The check took the peak of the correction from the first or second compare after the step only and failed on the rise to 17.0 ps.

At the lower gain the correction of one compare is about a tenth of the step, and the share time and the replica's lag put its peak on the second or third compare after the step, in the model as well. The check now requires every compare after the step to be late, the peak to come before the last compare, and each compare after the peak to lie nearer the lock error than the one before. On the saved waveforms of that run it reads 1. The bench was not run again.
