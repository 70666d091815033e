# lock_window: testbench stimulus

The window is measured by stepping the width of `up` and `dn` in 15 ps steps over 31 compares. The first stimulus started at 100 ps, shorter than the 130 ps it took the pulse to finish rising, so the PWL times went backwards for the first two compares. ngspice aborted with "timestep too small" at 25 ns in some runs and not in others. The widths now start at 150 ps. With a 2 ps print step the run still stopped with "timestep too small" at a source breakpoint for some delay lengths, so the testbench uses a 5 ps step and a 1 kohm source resistance with 5 fF on each stimulus node.
