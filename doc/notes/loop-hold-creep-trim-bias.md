# Loop bench: a slow creep of the lock error with the trim bias

With the band-following trims and their shared bias block, the closed run's detector error still creeps during the hold. In the run of `.ci/run` on a clean clone of 4f28487, `lock_drift_ps` read 2.56, 1.26, 4.53 and 2.40 ps at tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89. With the first trim cell, in the CI run of 3cd7a8c, it read 0.03, 2.37, 0.66 and 1.01 ps. The lock plot at tt (`doc/plots/lock_tt_25C_1v80.png`, from that run) shows the error rising smoothly from about 10 to 15.6 ps over the last 400 ns, so a part of the circuit settles on a time constant of microseconds. The row `lock_hold` (at most 10 ps) holds at every corner.

The cause was not traced. The trims sit after the tap buffers and reach the loop only through the gate-only taps of `trim_bias` on `vbn` and `vbp` (about 25 ns each). The slowest nodes of the block are `vbt` (13 kohm and 8 pF, about 100 ns) and `vclamp`, whose 2 pF is charged by a copy that carries a twentieth of a trim's current. The clamp node's settling and the change that it makes in the trims' kicks through the taps are the first suspects, and a closed run with `vclamp` and `vbt` started at their settled levels would tell.
