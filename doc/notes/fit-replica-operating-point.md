# Replica step deck at ss_m40C_1v71

The replica step deck of `benches/fit.sh` (`replica.sp`) stopped the fit at ss_m40C_1v71 with `Error: 6.98731e+205, 2 out of range for ^` in `b.xline.xc8.xrt.x0.brbody`, a resistor of the line. ngspice recovered through gmin stepping and wrote the whole transient, but the bench treats any error line as a failed run.

The cause is the first Newton step of the operating point from zero, which overflows the resistor's expression at that corner with the present replica amplifier. The other transient decks of the fit already start in gmin stepping (`noopiter`), and this one did not.

The deck now has `.option klu noopiter`. Run again alone at ss_m40C_1v71, it gave no error line and took 29.8 s on one core (build/fit2/ssm40_loop_failed/replica_noop.log).
