# Bench minutes

The run of `bash .ci/run` on a clean clone of 8364abf (started 2026-12-25 at 04:46 UTC, 8 cores, `CI=true`, empty HOME, nothing else on the machine) took 99.4 minutes: spec check 87.8 (5267 s) and faults 10.7 (643 s, all three caught). It ended in SIGNOFF OPEN, with only the rows of `signoff/pending` failing, and `yanvel_stage` in SIGNOFF PASS. Its closed runs take a largest step of 14 ps in the settling run and 10 ps in the ten cycles and their held run (the note "Loop bench: hold error scattering from cycle to cycle at ss -40 C"), so the loop ran its two-run form at all four corners. From the file times of the run folders, in minutes at tt, ss 125 C, ss -40 C and ff -40 C (first file after the start of `.ci/run` in brackets):

- loop: 37.0, 40.4, 31.6 and 41.9 (0.9). The settling runs ran at 2.09, 2.05, 2.04 and 2.23 CPU s a simulated ns, and the ten cycles at 3.06, 2.92, 3.18 and 3.38.
- model: 35.2, 35.4, 32.7 and 38.7 (0.9).
- jitter: 20.5, 28.0, 21.0 and 30.8 (32.5 to 36.4).
- line: 8.9, 9.6, 15.5 and 18.9 (38.3 to 42.8).
- pfdcp: 9.6, 1.7, 7.8 and 1.1 (73.3 to 73.8).
- launch: 8.0, 6.5, 9.4 and 10.6 (74.8 to 78.1).
- slow_band at tt: 10.5 (74.1).
- crossings: 5.0 (79.2).
- spacing: 20 samples at ss_125C_1v71, 5.9 to 15.6 minutes a sample and 147.4 core-minutes in all, from 47.2 to 79.2.

The run of `bash .ci/run` on a clean clone of 9129329 (started 2026-12-24 at 22:50 UTC, 8 cores, `CI=true`, empty HOME, with design runs of about 80 core-minutes beside it, the loop bench at tt among them) took 105.2 minutes: spec check 93.2 (5593 s) and faults 11.0 (657 s, all three caught). It ended in SIGNOFF FAIL, on the loop bench at tt_25C_1v80 (the held run's operating point again), the loop bench's correction check at ff_m40C_1v89 and an ngspice error in the spacing bench's sample 20. The loop bench at tt stopped after its ten-cycle run, so its settling run, about 30 core-minutes, was not simulated. With six decks a corner the launch bench took 60.7 core-minutes and ended 93.2 minutes into the spec check (98.0 in the run of d08e98a); the slow-band bench took its slot first, at 74.8 minutes, and ended at 85.8 (11.0 minutes). The model bench took 28.7 to 33.3 minutes a corner.

The run of `bash .ci/run` on a clean clone of d08e98a (started 2026-12-24 at 20:43 UTC, 8 cores, `CI=true`, empty HOME, with design runs of about 50 core-minutes beside it) took 112.3 minutes: spec check 98.1 (5885 s) and faults 13.1 (783 s, all three caught). It ended in SIGNOFF FAIL: the loop bench at tt_25C_1v80 stopped after 17.5 minutes, its held run started from an operating point that no part has (the note "Phase converter: an operating point under vss"), so that corner's long settling run was not simulated. The model bench took 29.3, 29.5, 37.3 and 49.8 minutes at tt, ss 125 C, ss -40 C and ff -40 C for about 13 core-minutes each, the rest waiting for slots of the pool, against a bound of 60 that a bench's minutes then set; the bounds now leave room for those waits. The launch bench took 71.7 core-minutes in three decks a corner, its 80 MHz deck the longest run of the end of the spec check; it now runs six decks of about equal length (at tt 15.7 core-minutes, the longest deck 3.2 minutes, the same sixteen cases as the three decks). The project's own CI run of d08e98a ended after 116.2 minutes (6972 s) in SIGNOFF FAIL, its printed part naming the model's `fit_change` as failing without the fault; the run above gave `fit_change` under 2e-13 % at every corner.

The run of `bash .ci/run` on a clean clone of 3f8c849 (started 2026-12-24 at 16:02 UTC, 8 cores, `CI=true`, empty HOME) took 116.4 minutes: spec check 101.5 (6089 s) and faults 13.7 (820 s, all three caught). It added the launch bench, 10.1, 10.7, 15.9 and 19.3 minutes at tt, ss 125 C, ss -40 C and ff -40 C, and the slow-band bench, 17 minutes at tt, both started late in the spec check behind the locked rows. It ended in SIGNOFF FAIL on `harmonic_set` at ss_m40C_1v71 and on the pending row of the spacing, which nothing failed under any more. The table below is from the run of 54edce5.

The latest run of `bash .ci/run` on a clean clone, of commit 54edce5 (8 cores, `CI=true`, empty HOME, started 2026-12-23 at 18:54:03 UTC), the second with the drawn `delay_cell` and `band_load` extracted in every bench of the line, took 99.5 minutes (18:54:03 to 20:33:30 UTC): the drawn cells' configuration `yanvel_stage` under a minute (DRC, LVS, extraction, the stage bench at four corners and its layout fault), the spec check of `yanvel` 87.2 (5233 s) and its faults 11.2 (672 s, all three caught: static_phase 874.4 to 1277.2 ps, 12 unknown outputs, fit_change 31.3 to 31.5%). It ended in SIGNOFF OPEN with only open items failing, over the 60-minute bound (`ci_time` in `signoff/pending`). Minutes (core-minutes) from the slot times, with the minute of the run at which a bench's first run took a slot:

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | first slot at |
|---|---|---|---|---|---|
| loop | 34.4 (54.0), two-run form: settling run 34.5 at 1.954 CPU s a simulated ns, ten cycles 10.2 at 1.893 | 36.1 (55.3), two-run: 36.2 at 1.837, 9.6 at 1.828 | 36.2 (44.8), full form: closed run 33.5 at 2.311 | 40.8 (75.5), two-run: 40.9 at 2.312, 14.5 at 2.866 | 1.0 to 1.3 |
| model | 36.5 (8.6) | 32.0 (10.5) | 33.1 (11.8) | 32.6 (17.7) | 0.9 to 1.5 |
| jitter | 28.0 (40.0) | 26.9 (34.1) | 26.4 (39.0) | 35.8 (46.6) | 33.3 to 35.4 |
| line | 21.0 (12.0) | 20.0 (12.3) | 25.6 (18.1) | 25.9 (25.9) | 37.6 to 41.9 |
| spacing |  | 7.4 to 10.3 a sample, 20 samples, 162.7 core-minutes in all |  |  | 58.4 to 80.0 |
| pfdcp | 2.4 (2.3) | 2.5 (2.4) | 1.8 (2.5) | 1.1 (2.6) | 80.2 to 83.6 |
| crossings | 1.3 (3.1, 26 runs side by side) |  |  |  | 84.9 |

The spec check used about 682 core-minutes (loop 230, spacing 163, jitter 160, line 68, model 49, pfdcp 10, crossings 3), against about 350 for the schematic's work in the run of bebea89 that morning. The bench work grew little: the line's extraction adds 108 transistors (the switch and tail fingers drawn apart) and about 1000 small capacitors to a deck of about 1800 transistors, and the closed loop deck at tt on the extracted and on the schematic cells, run side by side on the same machine for 40 simulated ns, took 93 and 85 s with the spec check running and 65 and 67 s beside only the faults. The closed runs' pace in CI rose from 1.14 to 1.50 s a simulated ns in the morning's runs to 1.8 to 2.9 here, so the machine ran about 1.7 times slower than it did then. The three-corner change to the two-run form, which the paces of the run of fa595d4 set (`benches/loop_pace.txt`), added about 30 core-minutes to the loop benches.

The run of `.ci/run` on a clean clone of fa595d4 (started 17:15:02 UTC), the first with the extracted cells, failed after 98.6 minutes (spec check 82.8, faults 13.5, all three caught): the crossings bench's control-range deck probed the stage tail by its schematic device name, which extraction renumbers (the note "Control-range deck on the extracted stage"), and the spacing row read 25.485 ps on sample 13. Its other figures are those of the table in the README, and its loop ran the full form at tt_25C_1v80, ss_125C_1v71 and ss_m40C_1v71 at 2.161, 2.049 and 2.118 CPU s a simulated ns, 34.8, 36.1 and 28.6 minutes a bench (46.2, 47.2 and 40.0 core-minutes). Its spec check used about 655 core-minutes (loop 201, spacing 186, jitter 144, line 59, model 42, pfdcp 11, crossings 3).

The run of `bash .ci/run` on a clean clone of commit bebea89 (8 cores, `CI=true`, empty HOME, started 2026-12-23 at 13:50:51 UTC), whose benches keep each background job's status in a file, took 52.6 minutes (3155 s): the spec check 45.2 (2710 s) and the faults 6.9 (416 s). It ended in SIGNOFF OPEN with only open items failing, and every figure was the same to the printed digit as in the run of b0ef13c below. Minutes (core-minutes) from the slot times, as below:

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | first slot at |
|---|---|---|---|---|---|
| loop | 20.5 (26.4); closed run 20.8, 1.223 CPU s a simulated ns | 21.3 (26.8); 21.6, 1.141 | 17.1 (23.5); 17.2, 1.232 | 22.5 (42.2), two-run form: settling run 22.5 at 1.170, ten cycles 9.8 at 2.049 | 0.5 to 0.8 |
| model | 11.5 (5.1) | 9.4 (5.2) | 14.4 (6.3) | 15.5 (9.3) | 0.5 |
| jitter | 16.1 (17.1) | 12.8 (13.9) | 14.0 (16.2) | 20.8 (21.1) | 10.3, 12.7, 15.1, 16.5 |
| line | 4.4 (4.5) | 4.6 (4.6) | 6.0 (5.9) | 10.1 (10.2) | 21.3, 24.2, 22.2, 25.1 |
| spacing |  | 4 to 6 a sample (4.1 to 5.9), 20 samples, 100.9 core-minutes in all |  |  | 25.8 to 40.0 |
| pfdcp | 2.3 (1.9) | 1.4 (2.0) | 1.4 (1.9) | 1.4 (1.9) | 40.8 to 42.5 |
| crossings | 1.5 (2.6) |  |  |  | 43.1 |

The spec check used about 350 core-minutes (loop 119, spacing 101, jitter 68, model 26, line 25, pfdcp 8, crossings 3), against about 380 for the same work in the run of b0ef13c: the closed runs ran at 1.14 to 1.23 CPU s a simulated ns, against 1.37 to 1.50 there. Over the three runs of this work (b0ef13c, edd0cad, bebea89) the whole of `.ci/run` took 56.2, 60.5 and 52.6 minutes, so it lies at about 50 to 60 minutes, not with a safe margin under the bound, and over the 45 aimed at.

Minutes of each bench at each corner in a run of `bash .ci/run` on a clean clone of commit b0ef13c (8 cores, `CI=true`, empty HOME, started 2026-12-23 at 10:34:45 UTC), the first in which every ngspice run of the loop bench waited ahead of the other benches' runs, the crossings bench ran its decks side by side, the model bench's fit launched its block decks at once, the jitter bench's output-path runs ended after seven launches and ff_m40C_1v89 ran the loop's two-run form. Each run's slot times (`tools/slot`, the file `slot_times.txt` in each bench's folder) give a bench's minutes, from the first slot taken to the last run's end, and its core-minutes, the sum of its runs' time in their slots; the minute of `.ci/run` at which its first run took a slot is beside them (the spec check started about half a minute in).

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | first slot at |
|---|---|---|---|---|---|
| loop, minutes (core-minutes) | 24.5 (31.7); closed run 24.6, 1.471 CPU s a simulated ns | 25.8 (32.4); 25.5, 1.373 | 20.7 (27.7); 21.0, 1.496 | 26.8 (49.2), two-run form: settling run 26.9 at 1.348, ten cycles 11.3 at 2.255 | 0.6 to 0.8 |
| model | 11.2 (5.6) | 15.0 (5.6) | 9.7 (6.1) | 25.9 (9.4) | 0.5 to 1.0 |
| jitter | 19.3 (19.9) | 13.2 (17.4) | 17.7 (18.1) | 21.0 (22.8) | 10.3, 11.7, 16.1, 21.6 |
| line | 5.1 (5.2) | 5.4 (5.4) | 7.1 (7.1) | 11.5 (11.5) | 26.4, 25.2, 29.0, 27.4 |
| spacing |  | 4.4 to 6.5 a sample (4.3 to 5.3), 20 samples, 94.9 core-minutes in all |  |  | 28.7 to 44.9 |
| pfdcp | 1.3 (1.8) | 1.5 (1.8) | 0.9 (1.8) | 1.1 (1.8) | 45.4 to 46.7 |
| crossings | 1.7 (2.5, 26 runs side by side) |  |  |  | 46.7 |
| logic | 0.2, no ngspice run |  |  |  |  |

The spec check took 48.8 minutes (2925 s) and used about 380 core-minutes: the eight slots were busy for 7.9 to 8.0 of every minute from the first minute to the 47th, and the spacing samples ended it at 49.3 minutes into the run. The three faults took 7.0 minutes (419 s), and the whole of `.ci/run` 56.2 minutes (10:34:45 to 11:30:59 UTC), within the 60-minute bound and over the 45 aimed at. It ended in SIGNOFF OPEN with only open items failing, and every figure except those of the loop at ff_m40C_1v89 (two-run form) was the same to the printed digit as in the run of 4f28487 below.

Of the 380 core-minutes the loop benches took 141 (the four closed runs 95 of them, the two-run form at ff_m40C_1v89 49 against about 40 that its full form would take at the pace of `benches/loop_pace.txt`), the jitter benches 78, the spacing samples 95, the line benches 29, the model benches 27, the pfdcp benches 7 and the crossings 3. The closed runs ran at 1.37 to 1.50 CPU s a simulated ns, against 1.65 to 1.82 in the run of 4f28487, where they waited for slots behind other runs and shared the machine with the jitter bench's three trtol=1 runs at once. The two-run form at ff_m40C_1v89 ended its loop bench 14 minutes sooner than the full form did (26.8 against 40.8), but, since the spec check is bound by its core-minutes, it cost about 9 core-minutes more than the full form would.

The run of `.ci/run` on a clean clone of edd0cad (started 2026-12-23 at 12:44:54 UTC), whose benches differ from those of b0ef13c only in the spacing bench's reference at 40 MHz and the measurement program's order check, failed after 60.5 minutes (3632 s): the model bench at tt_25C_1v80 lost the status of its finished window deck to a reused pid (the note "Benches: a finished job's status lost to a reused pid"), so its four rows gave no value and the filter fault was refused, and it ended in SIGNOFF FAIL. Its spec check took 53.0 minutes (3180 s) against 48.8 for the same work in the run of b0ef13c, and its faults 7.0 (419 s). Its slot times gave the loop benches 33.9, 35.2, 29.4 and 55.0 core-minutes at tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89 (31.7, 32.4, 27.7 and 49.2 before) and the spacing samples 94.5, and its crossings bench started 50.5 minutes into the run (46.7 before). The same benches thus took 4 minutes longer from one run to the next on the same machine: with the faults and the build, a spec check of about 380 to 400 core-minutes puts the whole run at 56 to 61 minutes, at the 60-minute bound and not under it with any margin.

Minutes of each bench at each corner in the run of `bash .ci/run` on a clean clone of commit 4f28487 (8 cores, `CI=true`, empty HOME, started 2026-12-23 at 06:56 UTC), the first with the slot pool of `tools/slot`, the band-following trims, the jitter bench and the spacing bench that judges the codes found at test. They are taken from the file times of the run folders under `build/signoff/yanvel/spec`, from the first file that a bench writes to its last, with the minute of the spec check at which it started. Every ngspice run of every bench took one of eight slots, the closed loop runs ahead of the rest, so at most eight runs of the kit (about 11 GB) were alive at once, where about twenty had been before.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | started at |
|---|---|---|---|---|---|
| loop | 37.3 (closed run 37.2, 1.75 CPU s a simulated ns) | 40.1 (40.1, 1.65) | 31.0 (30.9, 1.82) | 40.8 (39.2, 2.34) | 0.6 at every corner |
| model | 9.8 | 8.6 | 8.6 | 7.2 | 0.6 at every corner |
| jitter | 29.6 | 13.9 | 25.8 | 32.3 | 7.8, 9.2, 9.2, 10.4 |
| logic | 0.2 |  |  |  | 23.1 |
| line | 12.7 | 10.6 | 11.5 | 15.6 | 23.2, 31.6, 35.0, 36.0 |
| spacing |  | 5.9 to 7.9 a sample, 20 samples, six runs each |  |  | 37.5 to 54.6 |
| pfdcp | 1.0 | 1.1 | 2.3 | 1.2 | 54.8 to 57.0 |
| crossings | 2.9 |  |  |  | 58.3 |

The spec check took 60.6 minutes (3636 s) and ended with the crossings bench, the three faults 9.2 minutes (551 s, against 18.3 in the CI run of 3cd7a8c, since the filter fault's model bench has no noise runs now), and the whole of `.ci/run` 70.4 minutes (06:56:57 to 08:07:20 UTC), over the 60-minute bound (`ci_time` in `signoff/pending`). It ended in SIGNOFF OPEN with only open items failing.

The closed runs took 37.2, 40.1, 30.9 and 39.2 minutes at 1.75, 1.65, 1.82 and 2.34 CPU s a simulated ns (`closed_pace_s_per_ns`), against 1.96, 1.80, 1.94 and 2.44 in the CI run of 3cd7a8c with about twenty runs at once, so a slot of its own brought each closed run only 4 to 10% nearer a quiet machine's pace. With every core busy the runs still share the caches and the memory bandwidth. Each is over the specification's 30 minutes, and the form chosen from `benches/loop_pace.txt` is still the full form at every corner (`loop_form` in `signoff/pending`).

Sign-off keeps eight benches started at once in the order of the rows, so the spacing samples waited for the four jitter benches and the line benches, and started 37.5 minutes in. The load average stayed at 7 to 8 when read during the spec check, so it used about 450 to 485 core-minutes of the 480 that 60 minutes on 8 cores hold, of which the four closed runs took 118 (their own analysis time). The largest parts besides them are the jitter bench (about three ngspice runs at once for its last 8 to 20 minutes, from its three kicked runs at `trtol=1`) and the spacing bench (six whole-core runs a sample, about 140 core-minutes over the twenty samples). At most eight runs of the kit were alive at once, about 11 GB of the 23.

Minutes of each bench at each corner in the CI run of commit 3cd7a8c (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-22 at 21:46 UTC), the first with the edge trims whose loop bench ran at every corner, taken from the file times of the run folders, as for the run of 10103c7 below. The spec check took 43.4 minutes (2603 s), ended by the loop bench at ff_m40C_1v89, the three faults 18.3 minutes (1099 s), and the whole of `.ci/run` 62.3 minutes, over the 60-minute bound (`signoff/pending`, `ci_time`).

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | started at |
|---|---|---|---|---|---|
| loop | 35.2 (closed run 31.5, 1.96 CPU s a simulated ns) | 35.1 (31.9, 1.80) | 29.3 (25.5, 1.94) | 43.4 (38.7, 2.44) | 0.0 at every corner |
| model | 11.3 | 10.6 | 11.1 | 19.8 | 0.0 at every corner |
| logic | 0.2 |  |  |  | 10.6 |
| line | 7.1 | 7.7 | 9.2 | 17.3 | 10.7 to 17.8 |
| spacing |  | 2.4 to 3.7 a sample, 20 samples |  |  | 18.8 to 35.1 |
| pfdcp | 0.8 | 0.9 | 1.0 | 0.9 | 35.1 to 36.2 |
| crossings | 3.2 |  |  |  | 36.3 |

In the fault stage sign-off runs each fault's copy with two jobs at a time, in the order of the limits' corners. The filter fault's model benches at tt_25C_1v80 and ss_125C_1v71 ran first (6.4 minutes), then ss_m40C_1v71 (5.2) beside ff_m40C_1v89 (11.4), whose noise runs alone took 7.3 minutes after its fit. With its noise runs started beside its fit, the model bench took 8.0 minutes at ff_m40C_1v89 alone on the machine with the same figures and noise records (design run of `signoff sim` on f4bf3ab), but the CI run of f4bf3ab ran out of memory about five minutes into its spec check and was stopped (the note "CI: bench minutes over the budget", fourth round), so the noise runs follow the fit as before.

The CI run of commit 3f59e30, whose benches and circuits are those of 3cd7a8c (started 2026-12-22 at 23:38 UTC), gave the same figures and took 68.4 minutes: the spec check 47.8 (loop 38.1, 37.8, 30.7 and 47.8 minutes, closed runs 34.7, 34.9, 27.4 and 43.2; model 11.6, 10.7, 11.2 and 21.6; line 8.6, 9.3, 10.8 and 19.6) and the faults 20.0 (1199 s). The same work took 6 minutes longer than in the run of 3cd7a8c, so the run's minutes vary by about a tenth from one run to the next on this machine.

The CI run of commit bb04a53 (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-22 at 17:37 UTC) failed after 87 minutes: its closed loop run at ss_m40C_1v71 never left its operating point, and the bench's 60-minute time-out ended it (the note "Loop bench: seven trims on a floating bit"). Its other benches read as follows 62 minutes in: loop 38.4 minutes at tt_25C_1v80 (closed run 34.1, 2.12 CPU s a simulated ns) and 38.5 at ss_125C_1v71 (closed run 34.6, 1.95 s a ns); model 14.1, 13.5, 14.1 and 25.4 minutes at tt, ss 125 C, ss -40 C and ff -40 C; line 9.0, 9.3, 11.0 and 15.6; pfdcp 0.8 to 1.0; logic 0.2; crossings 3.1; spacing about 3 to 5 minutes a sample over its twenty samples. The earlier CI run of bf05547 on the same circuits was stopped in its fault stage after its closed run at ss_125C_1v71 failed, with its closed run at tt done 41 minutes in and those at ss -40 C and ff -40 C still running 60 minutes in.

Minutes of each bench at each corner in the CI run of commit 10103c7 (`bash .ci/run` on a clean clone, 8 cores, started 2026-12-22 at 06:39 UTC), taken from the file times of the run folders under `build/signoff/yanvel/spec`, from the first file that a bench writes to its last output, and the minute of the spec check at which sign-off started each bench. All benches of a run share the 8 cores, one ngspice thread a run, so a bench's minutes include the load of the others. Sign-off starts eight runs at once in the order of the locked rows (loop, model, logic, line, spacing, pfdcp), and the project's crossings bench after them. The loop bench runs its reduced fit beside its closed run, and its held run and gain launches beside the second half of the closed run; the model bench runs its two delay decks beside its pump and filter decks; the pfdcp bench runs its six slices side by side (`doc/loop.md`, `doc/model.md`). No run is kept or copied between benches.

| bench | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 | started at |
|---|---|---|---|---|---|
| loop | 23.8 (closed run 23.7) | 24.0 (24.0) | 21.1 (21.0) | 30.8 (30.8) | 0.0 at every corner |
| model | 9.0 | 8.6 | 9.0 | 13.1 | 0.0 at every corner |
| logic | 0.2 |  |  |  | 8.6 |
| line | 4.0 | 4.0 | 5.1 | 7.1 | 8.8, 9.0, 9.0, 12.8 |
| spacing |  | 0.5 to 1.0 a sample, 20 samples |  |  | 12.9 to 17.2 |
| pfdcp | 1.5 | 1.5 | 1.5 | 0.8 | 17.8 to 19.2 |
| crossings | 2.4 (2.12 CPU minutes, one run at its own crossings) |  |  |  | 19.4 |

Every loop bench ran the full closed run, with a largest time step of 20 ps (the note "Closed-run time step"). Its settling counts of 47, 56, 34 and 45 cycles give closed runs that the bench estimated at 13.2, 14.6, 10.7 and 20.2 minutes alone on the machine from the paces of `benches/loop_pace.txt`, which were recorded at the former 25 ps step. In CI they ran at 1.38, 1.25, 1.44 and 1.82 CPU s a simulated ns (`closed_pace_s_per_ns`), and the closed run at ff_m40C_1v89 ended the spec check at 30.8 minutes. The spec check took 30.8 minutes (1849 s), the three faults 15.8 minutes (947 s, run side by side: the filter fault reruns the whole model bench at every corner, 3.3 to 6.6 minutes each, and the pump fault the pfdcp bench, 1.1 to 1.2 minutes a corner), and the whole of `.ci/run`, with the build and the unit tests, 47 minutes, within the 60 minutes of the bound and over the 30 aimed at.

The CI run of 87eb874, the same benches at a 25 ps step, failed `lock_hold` at ss_m40C_1v71 (11.3 ps, the note "Closed-run time step"). Its spec check took 37.6 minutes, with design runs outside CI on the machine for most of it, loop benches of 26.4, 26.8, 21.6 and 37.6 minutes, model benches of 10.0 to 14.7, line 4.3 to 8.4, pfdcp 1.0 to 2.4 and crossings 4.2, and its three faults 16.9 minutes (1013 s); the whole run took about 57 minutes.

The CI run of b527a8b, the same benches with a settling count from 50 ps to 5 ps (24, 28, 18 and 23 cycles), failed `lock_hold` at ss_m40C_1v71 (the note "Loop bench settling at the flat loop gain"). Its spec check took 24.2 minutes (1451 s), with loop benches of 16.7, 16.3, 15.9 and 24.2 minutes and model benches of 8.6, 8.2, 8.6 and 12.7, and its three faults 16.0 minutes (961 s), the filter fault's model benches running two corners at a time.

For comparison, the CI run of f0c1cf7 (the release before, when the whole loop was recorded at 2.1 to 3.6 s a simulated ns alone, with shared runs between benches and the line, spacing and pfdcp rows first) took 52 minutes: spec check 47.8, faults 3.9, loop 25.4, 25.9, 25.3 and 34.7 minutes, started 11.4 minutes in at ff, and model 17.8 to 26.9.
