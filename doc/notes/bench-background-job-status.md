# Benches: a finished job's status lost to a reused pid

## Failure

In the run of `.ci/run` on a clean clone of edd0cad (started 2026-12-23 at 12:44 UTC) the model bench at tt_25C_1v80 failed in its fit after every one of its decks had run: `benches/fit.sh: line 637: wait: pid 6127 is not a child of this shell`, then `the window comparator run failed, see window.log`. The window deck's log was whole and its results good. The spec check's three model rows and `fit_change` at that corner gave no value, and the filter fault was refused because `fit_change` then failed without the fault too. The run ended in SIGNOFF FAIL after 60.5 minutes. The same commit's benches had passed in the run of b0ef13c, which differs from it in nothing that the model bench runs.

## Cause

Since the model bench launches its comparator, lock window and monitor decks at the fit's start (sixth round of the note "CI bench time"), the window deck ends within a minute, and `fit.sh` waits for it about ten minutes later, after the delay table, the block decks and the harmonic runs. In between the script forks thousands of short children (`calc`, `awk`, the measurement program), while seven other benches fork as many. The machine's `pid_max` is 32768, so the pids wrap within a CI run, and once the shell forks a new child with the pid of a finished background job, bash forgets that job's status: `wait PID` then fails although the job succeeded. Pid 6127 in a run that had used tens of thousands of pids is such a wrap.

## Fix

`benches/lib.sh` has `background NAME CMD...`, which runs the command in the background and leaves its exit status in a file of the run folder, and `finished NAME`, which waits for that file and returns the status (a job that has gone without one fails). The fit's decks (`benches/fit.sh`), the loop bench's reduced fit, which ends about 7 minutes in and is waited for after the closed run, its held run and its gain launches (`benches/loop.sh`), and the jitter bench's noise-source deck, which ends in seconds and is waited for after the unkicked run (`benches/noise.sh`), use them. The other waits of the benches keep `wait`: the pfdcp slices and the jitter bench's kicked runs are waited for while they run, with nothing forked in between, but the two-run form's settling, ten-cycle and line-check jobs (`benches/loop.sh`, ff_m40C_1v89) can end some minutes before their wait, while the bench polls for the closed run's files. Those are the same risk, smaller, and are not removed yet. A test of the two functions with a passing and a failing job was run by hand, not in CI.
