# Lock flag stays low in a settled loop

At tt_25C_1v80 the loop settled to a detector error of 8.1 to 10.1 ps over the 16 hold cycles (`lock_drift_ps` 4.3), but the logic's `lock` output read 0 at the end of the hold (`lock_flag = 0`, run `build/loop/tt_run`). The logic counts a cycle as clean only with neither `early` nor `late`, and `lock_window` held both high. `early` was high from the operating point on and never switched, and `late` rose at 66 ns, after the first compare, and stayed high to the end of the run at 455 ns. The lock count of 16 was therefore never reached.

The fit bench's lock-window step saw the same at ss_m40C_1v71, with both flags set at every step of its sweep, 0 ps included (`build/loop/fit_ss_m40C_1v71/lockwin.flags`). The cause is traced in the note "lock_window: both flags set at zero phase error behind the detector": the window's clock comes too soon after the detector's own delay from `a` to `up`. The same flags held at every corner of the loop runs (`build/loop/ss125_run2`, `ssm40_run`, `ff_run`). The loop bench reports the flag as it reads it and does not force it.
