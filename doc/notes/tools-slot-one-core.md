# Simulation pool: one slot under sign-off

`tools/slot` first counted its slots with `nproc`. Sign-off sets `OMP_NUM_THREADS=1` for the runs that it starts, and `nproc` honours that variable, so under `signoff run` and `signoff sim` the pool held a single slot and every ngspice run of every bench waited behind the one running. Design runs of the trim testbench outside sign-off showed it as one ngspice process with several waiting, and the first design runs of the jitter and loop benches at tt_25C_1v80, started on the working tree at 06:26 UTC, ran one deck at a time until they were stopped. The pool now counts the cores with `getconf _NPROCESSORS_ONLN`, which reads no environment, and `YANVEL_SLOTS` still sets the count for a design run.
