# CI: bench minutes over the budget

The CI run of de1e055 took 89 minutes and failed: the model bench at ff_m40C_1v89 had not finished after its 45 minutes. The run folders showed where the time went. The model bench's delay deck took 14 minutes at tt_25C_1v80 and 25 at ff_m40C_1v89, and the line bench had already simulated half of its points (both ends of every band) in its own decks. The loop bench's reduced fit and the model bench's full fit ran the same pump offset, capacitor, share and replica decks. The pfdcp bench ran at a 5 ps largest step for 9 minutes a corner. In the loop bench the held run (7 minutes under load) and the four gain launches ran one after the other, as did the decks of the reduced fit. Sign-off starts the benches in the order of the limits' rows, so the loop benches, the longest, started only once the line, spacing and pfdcp runs had freed their cores.

The fixes:

- Every ngspice run is kept in `build/spice` under a hash of what it reads, and a bench that runs the same deck copies the first run's files (doc/model.md). The line bench now runs the model's delay table, four points a band, and reads its band ends from it, so a corner's table is simulated once. The first CI run with the shared runs shared nothing, because sign-off heads each bench's cell netlist with the bench's name, so comment lines are now left out of the hash.
- The pfdcp bench runs at a 10 ps step (doc/notes/pfdcp-timestep.md).
- The spacing bench starts its lock-point search at the committed fit's lock point. It took three runs at each of the twenty samples in CI, where the old start took three or four.
- The reduced fit runs its delay table beside the pump and filter decks, and the loop bench runs its gain launches beside the held run.

In the CI run of 894985b the whole of `.ci/run` took 61 minutes (doc/ci_minutes.md). The model bench took 6.7 to 12.0 minutes a corner, pfdcp 4.5 to 4.9 and the loop bench 24.9 to 25.9, except 39.3 at ff_m40C_1v89, which ended last. The 40 minutes aimed at are not met: the transistor loop's closed run alone takes about 20 minutes a corner under load, and it cannot start before the runs ahead of it in the rows' order. The item stays open as `ci_time`.
