# Bench minutes

Minutes of each bench at each corner in the CI run of commit 894985b (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-21 at 07:57 UTC), taken from the run folders under `build/signoff/yanvel/spec` (first input written to last output written). All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. The loop bench includes its reduced fit, and the model bench its full fit, in which the delay table and the pump and filter decks are copied from the line bench's and the loop bench's runs at the same corner (`build/spice`, see `doc/model.md`). At every corner the model bench started after the line bench's table was done.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| line | 11.9 | 13.4 | 18.7 | 24.6 |
| spacing |  | 48.0 (20 samples) |  |  |
| pfdcp | 4.5 | 4.7 | 4.7 | 4.9 |
| loop | 25.3 | 25.9 | 24.9 | 39.3 |
| model | 7.4 | 6.7 | 7.2 | 12.0 |
| logic | 0.1 |  |  |  |

The spec check took 56 minutes (3360 s), the two faults 4.4 minutes (262 s, the pump fault reruns the pfdcp bench at every corner), and the whole of `.ci/run`, with the build and the unit tests, 61 minutes, against the 40 aimed at. Sign-off starts the benches in the order of the limits' rows, so the loop benches started 12 to 16 minutes into the spec check, after the line, spacing and pfdcp runs had freed their cores, and the loop bench at ff_m40C_1v89 (39.3 minutes) ended last. In the CI run of de1e055 the spec check took 78 minutes and failed, because the model bench at ff_m40C_1v89 had not finished after 45 minutes; the model bench took 25 to 31 minutes at the other corners and pfdcp about 9.
