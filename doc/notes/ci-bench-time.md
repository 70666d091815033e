# CI: bench minutes over the budget

The CI run of de1e055 took 89 minutes and failed: the model bench at ff_m40C_1v89 had not finished after its 45 minutes. The run folders showed where the time went. The model bench's delay deck took 14 minutes at tt_25C_1v80 and 25 at ff_m40C_1v89, and the line bench had already simulated half of its points (both ends of every band) in its own decks. The loop bench's reduced fit and the model bench's full fit ran the same pump offset, capacitor, share and replica decks. The pfdcp bench ran at a 5 ps largest step for 9 minutes a corner. In the loop bench the held run (7 minutes under load) and the four gain launches ran one after the other, as did the decks of the reduced fit. Sign-off starts the benches in the order of the limits' rows, so the loop benches, the longest, started only once the line, spacing and pfdcp runs had freed their cores.

The fixes:

- Every ngspice run is kept in `build/spice` under a hash of what it reads, and a bench that runs the same deck copies the first run's files (doc/model.md). The line bench now runs the model's delay table, four points a band, and reads its band ends from it, so a corner's table is simulated once. The first CI run with the shared runs shared nothing, because sign-off heads each bench's cell netlist with the bench's name, so comment lines are now left out of the hash.
- The pfdcp bench runs at a 10 ps step (doc/notes/pfdcp-timestep.md).
- The spacing bench starts its lock-point search at the committed fit's lock point. It took three runs at each of the twenty samples in CI, where the old start took three or four.
- The reduced fit runs its delay table beside the pump and filter decks, and the loop bench runs its gain launches beside the held run.

In the CI run of 894985b the whole of `.ci/run` took 61 minutes (doc/ci_minutes.md). The model bench took 6.7 to 12.0 minutes a corner, pfdcp 4.5 to 4.9 and the loop bench 24.9 to 25.9, except 39.3 at ff_m40C_1v89, which ended last. The 40 minutes aimed at are not met: the transistor loop's closed run alone takes about 20 minutes a corner under load, and it cannot start before the runs ahead of it in the rows' order. The item stays open as `ci_time`.

## Second round

The run folders of the CI runs of 894985b and b8be26c showed the rest. Sign-off took 61 minutes for the spec check of b8be26c; the loop bench at ff_m40C_1v89 was dispatched at 18.6 minutes, behind 28 line, spacing and pfdcp jobs, and took 42 minutes: 3 for the reduced fit, 1.7 for the running-delay run, 26.7 for the closed run of 38 reference cycles and 11 for the held run of 14 cycles, which can only follow the closed run. The whole loop costs about 3.4 s a simulated nanosecond at ff_m40C_1v89 under load against 2.0 at tt_25C_1v80: in 100 ns of the closed deck run alone, ff_m40C_1v89 took 25726 Newton iterations for 4504 time points and tt_25C_1v80 17219 for 4272, at about 11 ms an iteration each. A largest step of 50 ps in place of 25 ps saved 15% of the run but moved single compares by up to 13 ps, so the step was kept.

The changes:

- The line bench runs only the two ends of every band, which are all that its rows read, and the model's fit runs the two inner points in a deck of their own, beside its pump and filter decks, with their stops estimated from the ends. The runs ahead of the loop benches are about half as long at each corner (6 minutes at tt_25C_1v80 on one core with other runs on the machine, figures unchanged).
- The spacing bench takes its figure from two runs, each stage gap linearly in the loop delay between them; over the 20 samples of the CI run of 894985b this was within 0.9 ps of the third run's figure. Sample 1 gave 91.63 ps from two runs against 91.65 ps from three.
- The loop bench starts from the committed fit's lock point, gain, pump offset and settling count, and runs the reduced fit beside its transistor runs at a lower priority; the start is 50 ps and the settling floor 6 cycles; the step response is a run of its own beside the closed run, the same deck up to its step, 4 cycles into the hold; the held run has 11 edges. At ff_m40C_1v89 on this machine with other runs beside it, the closed run of 28 cycles took 23 minutes and the step run 19.
- A held run cannot start before the closed run ends (see the note "Held run at an estimated bias").
- Shared runs are keyed on what a deck reaches of its netlists, so the model-row fault (`filter_plate_missing`) simulates again only the decks that reach the loop filter, and can run in CI.

The first CI run of these changes (7c3ee3a) found a fault in the shared runs: a kept run recorded every file that appeared in its folder while it ran, so where a bench runs two decks at once (the reduced fit beside the closed run, the delay table beside the pump decks) a kept run also held the other deck's partial outputs, and a bench that copied it (the model's fit copying the loop's pump offset run) took another bench's delay points, deck and fit file with it. The model fault's run failed on this: a copied inner-point deck and log replaced its own. A kept run now holds only the deck's log and the files that its `wrdata` lines name.

In the CI run of c2aef0b the whole of `.ci/run` took 56 minutes: the spec check 46.5 (61 for b8be26c) and the three faults 8.8. The loop benches were dispatched 8.6 to 12.5 minutes in (18.6 before) and took 28 to 34 minutes, the model benches 21 to 26, because from the loop benches' start the machine ran 16 to 20 single-threaded runs at once, so work run side by side inside a bench only helps once the other benches have ended. The 40 minutes aimed at are not met, and `ci_time` and `loop_two_run_form` stay open: what is left is the whole-loop transistor work itself, about 2 to 3.4 s a simulated nanosecond of the whole IP, of which a corner needs 28 to 36 cycles closed, 24 to 32 for the step and 11 held.

## Third round

The run folders of the CI run of c2aef0b showed that the machine, not the loop's own length, set most of the loop benches' minutes. Sign-off runs eight benches at once, and from the loop benches' start the load average read 16 to 20: each loop bench ran its closed run, its step run (nice 5) and its reduced fit (nice 10), and each model bench two decks. The step run repeated the closed run's first 18 + n cycles, so in CPU it cost nearly as much as the closed run. The loop's reduced fit at nice 10 also held up the model bench of its corner, which waits for the decks the two fits share: the model bench's pump offset deck, 1.3 minutes alone on the machine, took 11 to 16 minutes. The pump fault's pfdcp runs set the length of the fault stage, two corners at a time at 4.1 to 4.5 minutes each.

A profile of the closed deck alone on the machine (its first 102.5 ns) gave 2.1 s a simulated nanosecond at tt_25C_1v80 and 3.1 at ff_m40C_1v89, 80% of it in device evaluation, about 11 ms a Newton iteration for the whole IP. Two simulator settings were tried on the same 102.5 ns at both corners: ngspice's device bypass (`bypass=1`) cut the run by 21% but moved `b` by up to 28 ps at tt and, at ff, let the logic release the launcher one reference edge early, so it was dropped; Gear integration took 4% longer at ff and was dropped as well.

The changes:

- The step response went back into the closed run, after the hold. The closed run stops halfway through its hold, writes `vbp` and `vbn` so far and goes on, and the held run and the four gain launches start then, beside the rest of the closed run (doc/loop.md). A corner's critical path is the one closed run, 8 cycles longer than before, and the second run of up to 32 cycles is gone.
- The pfdcp bench runs its three slices as three decks side by side (1 minute at tt_25C_1v80 alone on the machine, static error 26.73 ps against 26.75 ps from the one deck).
- The loop's reduced fit runs at nice 5.

In the CI run of 6150645 the whole of `.ci/run` took 55 minutes (56 for c2aef0b): the faults 4.8 minutes (8.8), the spec check 49.3 (46.5). The loop benches at tt_25C_1v80, ss_125C_1v71 and ss_m40C_1v71 took 26.2 to 26.9 minutes (28.1 to 31.8), but the one at ff_m40C_1v89 took 36.6 (34.0): its closed run of 36 cycles ran at 4.5 s a nanosecond under a load average of 10 to 16. The model bench at ff_m40C_1v89 could only start at 20.5 minutes, when the line bench of the same corner freed its place, and ended last, at 49.3.

A second CI run, of f0c1cf7 (the same decks, with the early-exit cleanup of background runs moved into the benches' shared library), gave the same figures in 52 minutes: spec check 47.8, faults 3.9, the loop bench at ff_m40C_1v89 34.7.

In the run of 6150645 the load average read 8, 16, 11 and 6 at about 7, 17, 27 and 37 minutes into the spec check, so the 8 cores were busy for most of it, and the sum of the benches' single-core minutes sets its length as much as the order does.

Why 40 minutes is out of reach with the whole transistor loop at every corner: the locked rows put the line, spacing and pfdcp benches first, 28 runs of which the spacing samples alone take 10 minutes in four of the eight places, so the loop benches start 10 to 11 minutes in. The closed run at ff_m40C_1v89 needs 36 reference cycles (the logic's start and the first launch 6, settling at least 6, the hold 16 that `lock_hold` reads, the step response 8) and took 26.7 minutes alone on the machine, 29.0 with its bench. The fault stage and the build add about 6.5 minutes. That is 46 minutes or more before any load from the other benches, against the 40 aimed at. A shorter run at that corner needs the specification's two-run form, in which ten cycles on transistors, started in lock, replace the settling, the hold and the step; it is not built, so `ci_time` and `loop_two_run_form` stay open. Giving the closed runs priority over every other run (all other ngspice runs at nice 5) would bring the loop bench at ff_m40C_1v89 near its 29 minutes alone, about 48 minutes for the whole run by the same count; it was not tried in CI.

## Shared runs removed

The store of kept runs under `build/spice` was removed, because benches share no results: every bench and every fault's copy now simulates each of its own decks. The model bench's fit runs its whole delay table again, on an open loop reduced to what times the loop delay and in two decks side by side, and the line bench runs its band ends on the whole clock core (doc/model.md, Fitting benches).

## Fourth round

With the edge trims the CI run of 3cd7a8c took 62.3 minutes: the spec check 43.4, ended by the loop bench at ff_m40C_1v89 (closed run 38.7 minutes at 2.44 CPU s a simulated ns), and the faults 18.3 (doc/ci_minutes.md). The fault stage runs each fault's copy two jobs at a time in the order of the corners, and the filter fault's model bench at ff_m40C_1v89 came last and took 11.4 minutes, 7.3 of them in its two noise runs, which follow the fit because the kicks sit at the unkicked run's crossings and the runs need the fit's lock point.

Tried: the noise runs started at once from the committed fit's lock point, beside the fit's decks at nice 5, their records kept where the fresh fit gives the same lock point to the printed digit. Alone on the machine the model bench at ff_m40C_1v89 took 8.0 minutes with noise records equal to the CI run's (design run of `signoff sim` on f4bf3ab). In the CI run of f4bf3ab the kernel's out-of-memory killer stopped the model bench's preset deck at ss_m40C_1v71 (1.4 GB) about five minutes into the spec check: the machine has 23 GB and no swap, each ngspice run of the kit's models holds about 1.1 to 1.4 GB, and the spec check's start already ran the four closed runs, the loop benches' reduced fits and the model benches' decks at once; four more runs took it over. The change was taken back, and the CI run was stopped. Work on the bench minutes has to count the runs that are alive at once as well as the cores.

## Fifth round

Every ngspice run of every bench now takes one of eight slots through `tools/slot`, with the closed loop runs first, so at most eight runs of the kit are alive at once. The noise runs left the model bench for a jitter bench of its own, and the spacing bench runs six whole-core runs a sample, three at the test condition and three at the corner. The run of `.ci/run` on a clean clone of 4f28487 took 70.4 minutes: the spec check 60.6, the faults 9.2 (doc/ci_minutes.md). The model bench fell from 10.6 to 19.8 minutes to 7.2 to 9.8 and the fault stage from 18.3 to 9.2. The closed runs kept their paces within 4 to 10% of the run of 3cd7a8c (1.65 to 2.34 CPU s a simulated ns), because with every core busy the runs share the caches and the memory bandwidth, and each took 31 to 40 minutes. The jitter bench, whose kicked runs need `trtol=1` (the note "Jitter bench: time-step floor of the kicks"), and the spacing bench's twenty samples, which sign-off starts only after the jitter and line benches, hold the spec check's second half.

## Sixth round

The run folders of 4f28487 showed the spec check bound by its core-minutes, with the loop benches' steady, held and gain runs waiting two to six minutes for slots behind other benches' runs, and the crossings bench's decks run one after the other at the very end. The changes:

- Every ngspice run of the loop bench waits ahead of the other benches' runs (`slot_first` in `benches/loop.sh`), since each lies on the bench's longest path.
- Each run's slot times go to `slot_times.txt` in its bench's folder (`tools/slot`), from which the bench's core-minutes are read.
- The crossings bench runs its decks side by side, the control range first.
- The model bench's fit launches its comparator, lock window and monitor decks at once and its six block decks together, and reads their results in turn.
- The jitter bench's output-path runs stop after seven launches (the note "Jitter bench: shorter output-path runs").
- `benches/loop_pace.txt` holds the closed runs' paces from the run of 4f28487, which sent ff_m40C_1v89 to the two-run form.

The run of `.ci/run` on a clean clone of b0ef13c took 56.2 minutes: the spec check 48.8 and the faults 7.0 (doc/ci_minutes.md). The slot times give about 380 core-minutes for the spec check, with the eight slots busy for 7.9 to 8.0 of every minute from the first to the 47th, so its length is its core-minutes over eight and the order of the benches no longer adds to it. The closed runs ran at 1.37 to 1.50 CPU s a simulated ns, against 1.65 to 1.82 before. The two-run form shortened the loop bench at ff_m40C_1v89 from 40.8 to 26.8 minutes, but took about 9 core-minutes more than the full form, so under this bound it lengthens the spec check by about a minute. The 45 minutes aimed at would need the spec check near 37 minutes, about 300 core-minutes; the largest parts left are the four closed runs (95), the twenty spacing samples (95, six runs each, which the row's two conditions need) and the jitter bench's five transistor runs a corner (78).
