# Bench minutes

Minutes of each bench at each corner in the CI run of commit c2aef0b (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-21 at 14:06 UTC), taken from the run folders under `build/signoff/yanvel/spec` (first input written to last output written). All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. The loop bench runs its reduced fit and its step run beside its closed run, and the model bench its inner delay points beside its pump and filter decks, so both use more than one core at times (doc/loop.md, doc/model.md). The loop figure in brackets is the closed run alone, as the bench prints it (`closed_minutes`, from the bench's start).

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| line | 7.6 | 7.7 | 14.6 | 16.9 |
| spacing |  | 34.5 (20 samples, two runs each) |  |  |
| pfdcp | 4.7 | 4.9 | 5.1 | 5.0 |
| loop | 30.9 (18.9) | 31.8 (20.0) | 28.1 (19.3) | 34.0 (26.6) |
| model | 20.6 | 21.0 | 23.3 | 25.8 |
| logic | 0.1 |  |  |  |

The spec check took 46.5 minutes (2789 s), the three faults 8.8 minutes (526 s, run side by side: the pump fault reruns the pfdcp bench at every corner, the filter fault the model bench, which copies every deck that does not reach the loop filter from the spec check's runs), and the whole of `.ci/run`, with the build and the unit tests, 56 minutes, against the 40 aimed at. Sign-off starts the benches in the order of the limits' rows, and dispatched the loop benches 8.6 to 12.5 minutes into the spec check (18.6 minutes for ff_m40C_1v89 in the CI run of b8be26c). From then until the last ten minutes the load average read 16 to 20 on the 8 cores (14:26 to 14:36 UTC), and the loop bench at tt_25C_1v80 took 30.9 minutes against 15.2 in a design run with two other benches on the machine (`benches/model.sh loop` at tt_25C_1v80 on commit 5a3018b, whose loop decks are those of this run). The loop bench at ff_m40C_1v89 ended last, its held run after its closed run.

For comparison, the CI run of 894985b (the release before, one closed run holding the response, the line bench running the whole delay table, three spacing runs a sample, two faults): line 11.9 / 13.4 / 18.7 / 24.6, spacing 48.0, pfdcp 4.5 / 4.7 / 4.7 / 4.9, loop 25.3 / 25.9 / 24.9 / 39.3, model 7.4 / 6.7 / 7.2 / 12.0 minutes, spec check 56 minutes, faults 4.4, whole run 61 minutes.
