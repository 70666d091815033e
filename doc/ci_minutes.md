# Bench minutes

Minutes of each bench at each corner in the CI run of commit 5fc0a6e (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-22 at 01:36 UTC), taken from the file times of the run folders under `build/signoff/yanvel/spec`, from the first file that a bench writes to its last output, and the minute of the spec check at which sign-off started each bench. All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. Sign-off starts eight runs at once in the order of the locked rows (loop, model, logic, line, spacing, pfdcp). The loop bench runs its reduced fit beside its closed run, and its held run and gain launches beside the second half of the closed run; the model bench runs its two delay decks beside its pump and filter decks; the pfdcp bench runs its six slices side by side (`doc/loop.md`, `doc/model.md`). No run is kept or copied between benches.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | started at |
|---|---|---|---|---|---|
| loop | 25.3 (closed run 25.2) | 24.5 (24.4) | 23.2 (23.2) | 33.7 (33.7) | 0.0 at every corner |
| model | 10.6 | 10.3 | 11.3 | 14.8 | 0.0 at every corner |
| logic | 0.1 |  |  |  | 10.3 |
| line | 4.1 | 3.9 | 6.2 | 6.7 | 10.4, 10.6, 11.3, 14.5 |
| spacing |  | 0.6 to 1.2 a sample, 20 samples |  |  | 14.5 to 21.6 |
| pfdcp | 1.5 | 1.6 | 1.6 | 1.4 | 21.0 to 21.6 |

Every loop bench ran the full closed run. Its settling counts of 48, 56, 35 and 46 cycles (from 100 ps to 1 ps at the committed fits' `beta`) give closed runs of 975, 1075, 812.5 and 950 ns, which the bench estimated at 13.4, 14.6, 10.9 and 20.4 minutes alone on the machine from the paces of `benches/loop_pace.txt`. In CI they ran at 1.44, 1.27, 1.58 and 1.91 CPU s a simulated ns (`closed_pace_s_per_ns`), against the 0.81 to 1.30 s recorded alone, and the closed run at ff_m40C_1v89 ended the spec check at 33.7 minutes. The spec check took 33.7 minutes (2021 s), the three faults 12.2 minutes (731 s, run side by side: the filter fault reruns the whole model bench at every corner, two corners at a time, 4.4 to 6.7 minutes each, and the pump fault the pfdcp bench, 0.9 to 1.0 minutes a corner), and the whole of `.ci/run`, with the build and the unit tests, 47 minutes, within the 60 minutes of the bound and over the 30 aimed at.

The CI run of b527a8b, the same benches with a settling count from 50 ps to 5 ps (24, 28, 18 and 23 cycles), failed `lock_hold` at ss_m40C_1v71 (the note "Loop bench settling at the flat loop gain"). Its spec check took 24.2 minutes (1451 s), with loop benches of 16.7, 16.3, 15.9 and 24.2 minutes and model benches of 8.6, 8.2, 8.6 and 12.7, and its three faults 16.0 minutes (961 s), the filter fault's model benches running two corners at a time.

For comparison, the CI run of f0c1cf7 (the release before, when the whole loop was recorded at 2.1 to 3.6 s a simulated ns alone, with shared runs between benches and the line, spacing and pfdcp rows first) took 52 minutes: spec check 47.8, faults 3.9, loop 25.4, 25.9, 25.3 and 34.7 minutes, started 11.4 minutes in at ff, and model 17.8 to 26.9.
