# Bench minutes

Minutes of each bench at each corner in the CI run of commit f0c1cf7 (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-21 at 18:52 UTC; its decks and figures are those of the CI run of 6150645), taken from the run folders under `build/signoff/yanvel/spec`, from the bench's corner header to its last output. All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. Sign-off runs eight benches at once, in the order of the limits' rows (line, spacing, pfdcp, loop, model, logic). The loop bench runs its reduced fit beside its closed run, and its held run and gain launches beside the second half of the closed run; the pfdcp bench runs its three slices side by side; the model bench runs its delay table beside its pump and filter decks (doc/loop.md, doc/model.md). The loop figure in brackets is the closed run alone, as the bench prints it (`closed_minutes`, from the bench's start). The last column gives the minute of the spec check at which sign-off started the bench at ff_m40C_1v89.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | started at ff |
|---|---|---|---|---|---|
| line | 8.6 | 8.8 | 18.0 | 20.9 | 0.0 |
| spacing |  | 1.8 to 2.5 a sample (two runs each), 20 samples four at a time, from 0.0 to about 10 |  |  |  |
| pfdcp | 2.6 | 2.6 | 3.0 | 3.0 | 10.3 |
| loop | 25.4 (25.3) | 25.9 (25.9) | 25.3 (25.2) | 34.7 (34.6) | 11.4 |
| model | 17.8 | 18.1 | 20.4 | 26.9 | 20.9 |
| logic | 0.2 |  |  |  |  |

The spec check took 47.8 minutes (2869 s) and ended with the model bench at ff_m40C_1v89, 1.8 minutes after the loop bench of the same corner; the three faults took 3.9 minutes (231 s, run side by side: the pump fault reruns the pfdcp bench at every corner, two corners at a time, 1.4 to 1.5 minutes each); the whole of `.ci/run`, with the build and the unit tests, 52 minutes, against the 40 aimed at. The CI run of 6150645, with the same decks, took 55 minutes: spec check 49.3, faults 4.8, loop 26.2 / 26.9 / 26.4 / 36.6, model 20.1 / 19.8 / 21.9 / 28.8.

At ff_m40C_1v89 the loop bench's closed run of 36 reference cycles (start, 6 settling, 16 hold, 8 step compares, 443.5 ns) ended 34.6 minutes after the bench started and reached the middle of its hold at 22.2; in the CI run of 6150645 it took 33.3 minutes after a 3.2-minute running-delay run, 4.5 s a simulated nanosecond, and reached the end of its hold at about 30.4 minutes. The same bench alone on the machine (a design run outside CI, with two short runs beside it) took 29.0 minutes, its closed run 26.7 minutes at 3.6 s a nanosecond. The model bench at that corner could only start once the line bench of the same corner had freed its place, at about 21 minutes, and then ran its window, harmonic and noise decks one after the other.

For comparison, the CI run of c2aef0b (the release before, the step response a second run of the closed deck beside it, the held run after the closed run, the pfdcp slices in one deck, the reduced fit at nice 10): line 7.6 / 7.7 / 14.6 / 16.9, spacing 34.5 over 20 samples, pfdcp 4.7 / 4.9 / 5.1 / 5.0, loop 30.9 / 31.8 / 28.1 / 34.0, model 20.6 / 21.0 / 23.3 / 25.8 minutes, spec check 46.5, faults 8.8, whole run 56 minutes.
