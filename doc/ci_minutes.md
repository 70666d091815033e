# Bench minutes

Minutes of each bench at each corner in the CI run of commit de1e055 (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-21 at 03:20 UTC), taken from the run folders under `build/signoff/yanvel/spec` (first input written to last output written). All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. The loop bench includes its reduced fit, and the model bench its full fit. The faults rerun their rows after these.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| logic | 0.2 |  |  |  |
| model | 25.0 | 26.1 | 31.3 | 30.4 |
| pfdcp | 9.3 | 8.6 | 8.8 | 9.1 |
| line | 11.4 | 14.6 | 16.4 | 20.6 |
| loop | 35.8 | 36.8 | 36.8 | 8.7 |
| spacing |  | 66.5 (20 samples) |  |  |


This table was written at 04:18 UTC while the run was still going: the ff_m40C_1v89 loop and model benches and the faults had not finished, so their minutes are those up to that time, and the total time of `.ci/run` is not known from this run. The loop bench at the other three corners took 36 to 37 minutes against the 25 aimed at, and the model bench 25 to 31 minutes against 5, so the whole run exceeds the 40 minutes aimed at.
