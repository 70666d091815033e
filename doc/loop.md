# Whole-loop bench

The loop bench (`benches/loop.sh`, sign-off bench `loop`) runs the clock generator as transistors at one corner, at 800 MHz from the preset band of `benches/loop_presets.txt`, with the control logic of `rtl/` acting in the loop through d_cosim and Icarus. In its full form every `loop.*` figure comes from one closed run, which settles, holds lock and then takes a reference phase step, and from one short run of the same circuit with the line's bias held. Where the full closed run would take over 30 minutes alone on one core, the bench runs the two-run form in its place (below): a settling run with a behavioural delay line fitted to the transistor line in the same bench run, and ten reference cycles on transistors started in lock. The start (lock point, loop gain, pump offset and settling count) comes from the committed fit of the corner (`model/fits/`), so that the transistor runs start at once. The fresh reduced fit of the corner, whose file is named by the shell variable `fit` (the bench runs `benches/fit.sh loop` itself beside its transistor runs, at a lower priority, when `fit` is not set), gives the step response that the transistors are compared with and the printed `beta`. The model bench holds the fresh fit to the committed one (`fit_change_pct`, at most 2%), so the two starts cannot part without a row failing.

## Start and length

`yanvel-model lockpoint` on the committed fit gives the lock point `vctrl_lock`, the loop gain `beta` (printed as `start_beta`) and the loop-delay gain `kd` of the preset band. The fit's delays are single launches from an idle line, and a line that launches every reference cycle runs shorter. An open-loop run of five launches at the reference rate with `vctrl` at `vctrl_lock` therefore gives the running loop delay of the third and fourth launches, and its distance from `T + e0` (with `e0` the fit's pump offset) is printed as `fit_lock_error_ps`. `vctrl` and `vs` start at `vctrl_lock - (fit_lock_error + 50 ps) / kd`, so the running line starts 50 ps short of lock. The settling count is the number of cycles in which the model's error falls by `1 - beta` a cycle from 100 ps, twice the aimed start, to 1 ps, `ceil(ln(100) / -ln(1 - beta))`, and never fewer than 6, so that the settling moves the error by under 1 ps over the 16 hold cycles. A count from 50 ps to 5 ps left 18 cycles at ss_m40C_1v71 at a `beta` of 0.125, where the start landed 100 ps from lock, and the error still rose by about 6 ps over the hold (`lock_drift_ps` 10.3 in the CI run of b527a8b, the note "Loop bench settling at the flat loop gain"). In the CI runs of 894985b and b8be26c, with a 75 ps start, the start missed its aim by 3 to 48 ps (`start_offset_ps` -39 to -123 ps against -75), so with the same misses a 50 ps aim starts the loop about 14 to 98 ps from lock.

| reference edges | what happens |
|---|---|
| 0 to 2 | the logic is reset and programmed, launcher and detector in reset |
| 3 | the logic enters manual mode and releases the launcher |
| 4 | first launch, from the idle line |
| 5 | the bench releases the detector 2 ns before this edge |
| 6 | first compare, the start error |
| 6 to 5 + n | settling, n cycles |
| 6 + n to 21 + n | the 16 hold cycles |
| 14 + n | halfway through the hold, the run writes `vbp` and `vbn` so far and goes on; the held run starts from their means over the first 8 hold cycles |
| 22 + n | the reference 200 ps later from here on |
| 22 + n to 29 + n | 8 compares of the step response; the run ends 4 ns after edge 29 + n |

The hold and the step response are one run. From the CI run of 5a3018b to that of c2aef0b the step response was a second run of the same deck with its step 4 cycles into the hold, beside the closed run at a lower priority, so that a corner's critical path was the settling and the hold and then the held run. That second run repeated the closed run's first 18 + n cycles, and in CI, where every bench shares the 8 cores, it took as much of the machine as the closed run it was meant to shorten (the note "CI: bench minutes over the budget", third round). Now the held run starts halfway through the hold and runs beside the rest of it and the step, so the critical path is the one closed run, 8 cycles longer than before.

The closed runs take a largest step of 14 ps in the settling run and in the full form's closed and held runs, and of 10 ps in the ten cycles and their held run (the note "Loop bench: hold error scattering from cycle to cycle at ss -40 C"; before, 20 ps, the note "Closed-run time step"). The transients save only the vectors that the figures read: the ten converter outputs and their complements, `a`, `b`, the reference, `vbp`, `vbn`, `vctrl`, `vs`, the supply current and the logic's pins.

## Two-run form

The bench estimates the full closed run's length from the settling count and the corner's pace in `benches/loop_pace.txt`, the CPU seconds a simulated nanosecond of the whole transistor loop on one core, and prints the estimate as `full_closed_estimate_minutes`. Over 30 minutes it runs the two-run form and prints `loop_two_run = 1`, else the full form and `loop_two_run = 0`; the variable `LOOP_FORM` (`full` or `two_run`) sets the form for a design run. Every ngspice run of every bench takes one of as many slots as the machine has cores (`tools/slot`, a lock file held by `flock` for the run's life), and the closed runs wait ahead of every other run, so a closed run in CI has a core to itself once it starts and its pace is that of one busy core among eight. Each closed run prints its own pace from ngspice's analysis time (`closed_pace_s_per_ns`, `settling_pace_s_per_ns`, `ten_pace_s_per_ns`), from which the table can be kept. The paces in the table are those of the closed runs in the run of `.ci/run` on fa595d4, the first with the extracted `delay_cell` and `band_load`, each in its slot with every other slot busy: 2.161, 2.049 and 2.118 s/ns at tt_25C_1v80, ss_125C_1v71 and ss_m40C_1v71 from the full form, and 2.135 at ff_m40C_1v89 from the settling run of its two-run form. With the committed fits' settling counts (45, 52, 32 and 45) they give full runs of 33.5, 34.8, 27.1 and 33.1 minutes, so ss_m40C_1v71 runs the full form and the other three corners the two-run form. The pace at ss_m40C_1v71 is now that of the CI run of d08e98a, 2.410 s/ns, whose full run took 31.0 minutes in its slot, and the table's paces are at a largest step of 20 ps, which the closed runs no longer take, so every corner now runs the two-run form (30.9 minutes estimated at ss_m40C_1v71). The same closed runs took 1.14 to 1.50 s/ns on the schematic in the CI runs of b0ef13c and bebea89 earlier that day, while the closed deck on the extracted cells and on the schematic, run side by side on the same machine, differed by under 10%, so the slower pace is mostly the machine's. In the run of b0ef13c the two-run form at ff_m40C_1v89 ended its bench in 26.8 minutes, against 40.8 for the full form in the run of 4f28487, with its settling run at 1.348 s/ns and its ten cycles at 2.255. It saves minutes of the bench, not core-minutes: the settling run with the behavioural line ran at 1.348 s/ns against the full run's 2.340 in the run of 4f28487, but the form adds the line's fit, its checks and the ten cycles, 49 core-minutes in all against about 40 for the full form (doc/ci_minutes.md).

### Behavioural line

`benches/behavioural/line.spice` holds `delay_line_behavioural`, with the ports of `delay_line`, for benches only. The bench copies `clock_core` from `circuits/yanvel.spice` with it in place of `delay_line` (`clock_core_behavioural`), so the reference buffer, the launcher with its reset path (`p9`, tap buffer, `ret`, clear of `x`), the replica bias, the edge detectors, the tap buffers and everything outside the core stay transistors. Inside the behavioural line these stay transistors too:

| part | why |
|---|---|
| input stage with its tail RC, band loads and converter (`a`, `ab`) | the input stage's own delay and offset, and the detector's `a` |
| first phase stage with its band loads, outputs unused | the input stage's load |
| ten more stages at rest, the four `vbn` plates | the replica's load on `vbp` and `vbn`, as in the fit's `bias_with_line` |

Stages 1 to 10 are first-order lags, a 1 pF node charged towards its input's level by a B source whose time constant makes it cross half way one stage delay after its input does. The stage delay is `line_stage_ps + line_kp_ps (vbp - line_vbp0) + line_kn_ps (vbn - line_vbn0)`, never under a fifth of `line_stage_ps`, and the first stage adds `line_offset_ps`. Each stage drives its phase output and complement at CMOS levels from a B source with edges of about half a stage delay.

The line is fitted in the same bench run, at the replica's operating point for the fitted lock point (`line_vbp0_v`, `line_vbn0_v`):

1. `line_stage_ps` is the transistor line's rising gap from `p1` to `p10`, over nine, in the fourth launch of the steady run at the lock point.
2. The behavioural line with that stage delay, no offset and no gain runs the same steady run and the four bias launches of the bound (`vbp` or `vbn` 10 mV either side). Its running delay and its gains are those of the parts that stay transistors.
3. The transistor line runs the same four launches (`kd_vbp_ps_per_v`, `kd_vbn_ps_per_v`). The offset enters the loop delay twice (the launch and the clear both pass the first stage) and each stage gain nineteen times (nine stages to `p9`, ten to `p10b`), so `line_offset_ps` is half the running delays' difference and `line_kp_ps`, `line_kn_ps` are the gain differences over nineteen. An exponential stage keeps a little of the cycle before, more as the offset grows, so one more steady run of the fitted line corrects the offset once again before the settling run starts.
4. Beside the settling run, the fitted line runs the steady run again (`line_running_delay_behavioural_ps` against `line_running_delay_ps`) and single launches at `vctrl` 10 mV either side of the lock point, beside the same launches of the transistor line (`line_kd_behavioural_ns_per_v` against `line_kd_ns_per_v`). The bench fails when the running delays differ by more than 5 ps or the gains by more than 5% (`line_delay_error_ps`, `line_kd_error_pct`).

### Settling run

The settling run is the closed deck of the full form with the behavioural core, the same start 50 ps short of lock and the same settling count, and the 16 hold cycles, with no step and no write halfway. It gives `lock_error_ps`, `lock_drift_ps`, `start_offset_ps`, `first_launch_error_ps` and `lock_flag`, and the logic's levels are checked at the end of its hold as in the full form.

### Ten reference cycles on transistors

The whole IP on transistors with the logic starts in lock. A line started from rest runs slower in its first launches and settles over about six (see the note "Ten cycles out of lock at ss_125C_1v71"), so in this run the bench drives the band and `launch_rst` itself from the operating point on, as in the held run, and the line launches from edge 0. The logic is programmed as in the full form, and its own band and `launch_rst` are saved and checked: the band at the end of the four compares in lock, and the release on edge 3. A second steady run, of eight launches at `vlock - fit_lock_error / kd`, gives the running error of its seventh launch (`ten_running_error_ps`), and the gain of the fourth launch between the two steady runs (`ten_kd_running_ns_per_v`) moves `vctrl` and `vs` from there onto lock (`ten_vctrl_start_v`). The detector leaves reset 2 ns before edge 5, as in the full form, and the four compares in lock are those on edges 6 to 9, whose `b` comes from the sixth to the ninth launch.

| reference edges | what happens |
|---|---|
| 0 to 5 | the logic is programmed as in the full form; the line launches on every edge from edge 0, and the detector is released 2 ns before edge 5 |
| 6 to 9 | four compares in lock; at edge 10 the run writes `vbp` and `vbn` so far and goes on, and the held run starts from their means over these four cycles |
| 10 | the reference 200 ps later from here on |
| 10 to 15 | six compares of the step response; the run ends 4 ns after edge 15 |

The four compares in lock give `seam_error_ps`, `launch_gap_ps`, `stage_gap_ps`, `power_mw`, `bias_ripple_bound_ps` (with the transistor gains of the fit above) and `ripple_pp_ps` against the held run, and their mean is the lock error from which the step response is taken (`model_error_pct` over six compares). Their own lock figures are printed with the prefix `ten_`. Two checks fail the bench:

- count: each of the ten line cycles from the launch on edge 5 holds exactly ten rising edges of `clk_out` (`output_periods_min`, `output_periods_max`). A cycle runs from one rising edge of `p1` to the next, both moved by the delay from the first `p2` rising edge to its output edge. The last output edge of a launch follows `b`, a few tens of picoseconds after the next reference edge, so a count between reference edges moves that edge into the cycle before the step, and the output path (568 ps at ss_m40C_1v71) can move it past the next `p1`;
- sign (`correction_sign = 1`): the step's own compare reads more than half the step early, every later compare is late by the loop's correction, and the correction peaks before the last compare and from its peak on lies nearer the lock error each cycle.

The ten cycles start at once after the steady runs, and the settling run once the line is fitted (four single launches of each line and one steady run of the behavioural line), so a corner's critical path is the fit of the line and the settling run, or the ten cycles and the held run, whichever is longer.

## Logic in the loop

The logic drives the band and `launch_rst`, and reads `early`, `late`, `low`, `high`, `harmonic` and `lost` from the circuit. Its `lock` output is printed as `lock_flag` at the end of the hold. The bench holds `en` and `pump_en` high and the filter's `preset` and `presethi` low from the operating point on, holds `pfd_rst` high until 2 ns before edge 5, and checks that the logic's own `en`, `pump_en`, `preset`, `presethi` and `pfd_rst` are 1, 1, 0, 0 and 0 at the end of the hold. Each of these would otherwise move the filter before the first compare. The logic raises `preset` in reset. With `en` from the logic the replica needs about 20 ns to bring `vbn` up and kicks `vctrl` by about 4 mV as it starts, and with `pump_en` from the logic the pump raises `vs` by about 14 mV in the cycle after it is enabled, which put the start 140 ps off at tt_25C_1v80. The first launch from the idle line is slower than the rest (by 190 ps at tt_25C_1v80 and 500 ps at ss_125C_1v71), and its compare moved the start at ss_125C_1v71 from the 75 ps that had been set to 7 ps. The detector therefore leaves reset after it, as in the sequencer's own `LAUNCH` state, which the manual mode skips (see the note "Filter kicks at the start of the loop bench").

The registers are written on the first three reference edges, before the line runs, so that the writes neither preset nor disturb the filter. The reference monitor holds `lost` high at the operating point and drops it after edge 0, so the logic's hold ends on edge 2 and manual mode starts on edge 3. The bench checks that the launcher is released on edge 3 and not before, and that the first launch reaches `b` after edge 5.

| edge | address | register | data |
|---|---|---|---|
| 0 | 2 | `band_override` | preset band |
| 1 | 0 | `ctrl` | 0x07 (`run`, `force`, `manual`) |
| 2 | 3 | `lock_count` | 16, so that lock can be declared within the hold |

Reset is asserted by a falling edge at 0.4 ns and released at 1.1 ns. A reset level held from time zero gives Icarus no event, and every flop then stays unknown. The operating point is taken with `launch_rst` and `pfd_rst` high, as the logic's reset holds them from 0.5 ns, because the bridges give no level before the logic's first event. ngspice lowers `trtol` to 1 wherever there are XSPICE devices, which made the closed run half again as long. The bench sets `xtrtol=7`, the default, because the logic takes its inputs on reference edges.

Icarus compiles `benches/cosim/yanvel_ctrl_cosim.sv`, which has every port of `yanvel_ctrl` except the 60-bit trim outputs, because the d_cosim shim takes no port wider than 32 bits (the note "logic: trim outputs hang the d_cosim deck"). The trim codes stay inside the logic at their reset value of 32, and the IP's trim inputs are tied to mid-code on the rails.

## Figures

| figure | definition | run and window, full form | run and window, two-run form |
|---|---|---|---|
| `lock_error_ps`, `lock_drift_ps` | largest `abs(e)` and the spread of `e` over the 16 hold compares, `e = b - a` | closed run | settling run |
| `start_offset_ps` | first compare less the mean of the hold compares, which must lie 50 to 100 ps from lock; the first launch's error, which the detector does not see, is printed as `first_launch_error_ps` | closed run | settling run |
| `lock_flag` | the logic's `lock` at the end of the hold | closed run | settling run |
| `seam_error_ps`, `launch_gap_ps`, `stage_gap_ps` | `yanvel-meas phases` on the converter outputs `p1` to `p10` and `p1b` to `p10b` | closed run, hold | ten cycles, four compares in lock |
| `power_mw` | supply power of the IP, without the logic's own input gates | closed run, hold | ten cycles, four compares in lock |
| `ripple_pp_ps` | `yanvel-meas modulation` of the hold cycles against the held run | closed and held runs | ten cycles and held run |
| `bias_ripple_bound_ps` | whole-line gain of `vbp` and of `vbn` times each one's peak-to-peak within a cycle, an upper bound | closed run, hold, and four single launches | ten cycles, four compares in lock, and the four launches of the line's fit |
| `model_error_pct` | largest difference over the step compares (8 in the full form, 6 in the two-run form) between the transistors and `yanvel-model step`, each taken from its own lock error (the hold mean, and the fit's pump offset), as a share of the 200 ps step | closed run, model | ten cycles, model |
| `output_periods_min`, `output_periods_max`, `correction_sign` | the count and sign checks of the two-run form | | ten cycles |
| `line_*` | the behavioural line's fit and its match to the transistor line | | steady runs and single launches of both lines |

The held run repeats the circuit for eleven reference edges with `vbp` and `vbn` held by the bench at their means over the first 8 hold cycles (printed as `vbp_held_v` and `vbn_held_v`), and every control at its manual-mode level. The bench prints the means over the whole hold beside them, and the held values' distance from those as `held_vbp_offset_uv` and `held_vbn_offset_uv`, so the part of the figure that a loop still drifting in its hold puts into the held bias can be read off each run. Its three line cycles from the eighth launch give each edge's place in the cycle, as in the 1.06 ps floor below (places from the eighth to the tenth launch); it had fourteen edges and six cycles until the CI runs of b8be26c. The held bias must come from the closed run itself: a held run at the replica's output for the estimated lock point (0.58 mV above the closed run's mean `vbp` and 0.20 mV under its `vbn` at tt_25C_1v80) read 3.83 ps peak-to-peak against the held run at the means, and 2.04 ps in place of 3.82 ps against the closed run (the held deck of the CI run of b8be26c at tt_25C_1v80 with only its two hold voltages changed, see the note "Held run at an estimated bias"). The mean over half the hold is within a few tens of microvolts of the mean over all of it where the loop holds still; a loop drifting by the 10 ps that `lock_hold` allows moves `vctrl` by about 0.4 mV over the hold at a loop-delay gain of 25 ns/V, and the bias with it, so with a steady drift the mean over half the hold lies a quarter of that, about 0.1 mV of `vctrl`, from the mean over the whole hold. A line started from rest needs about six cycles before its falling gaps settle. In a held run of six edges at ss_125C_1v71 the mean falling gap of the cycles from the second launch on was 606.7, 611.0, 612.4 and 613.0 ps, while the rising gaps had settled at 613 ps. The gains for the bound come from single launches with `vbp` or `vbn` 10 mV either side of the same means, half of the change of the twenty passes of a launch. These four launches run beside the held run and the rest of the closed run, and in the reduced fit the delay table runs beside the pump and filter decks, each as its own single-threaded ngspice. The per-cycle step response is written to `step_compare.txt` and the error of every compare to `cycles.txt` and `response.txt`.

In the two-run form the held run takes its bias from the mean over the four compares in lock of the ten cycles, so `held_vbp_offset_uv` and `held_vbn_offset_uv` read 0, and it starts when the ten cycles reach their step. Those four compares follow the sixth to the ninth launch, while the held run's places come from its eighth launch on. The settling run's compares are written to `cycles.txt` and those of the ten cycles to `ten_cycles.txt`.

## Results

The runs below were made with the bench's environment set up as `make/loop.mk` does it (corner header from `tools/header`, the cells' schematics), in the run folders named, with the fit of the same corner from `benches/fit.sh`. That fit stopped at its lock-window record at every corner, so the loop runs took the lock point and the step response from the fit's records up to the window comparators, with the `lock_window`, `monitor` and `noise` records of `tests/cases/model_typical.fit`, which neither `lockpoint` nor `step` reads. The runs differ from the bench as it stands in the held runs of six edges, and all but `tt_run3` in the controls of the last row. `tt_run3` is the bench as it stands except for its held run.

| figure | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| run folder (`build/loop/`) | `tt_run` / `tt_run3` | `ss125_run2` | `ssm40_run` | `ff_run` |
| band, `beta`, settling cycles | 2, 0.240, 10 | 1, 0.139, 19 | 1, 0.265, 9 | 4, 0.321, 8 |
| `fit_lock_error_ps` | -277.5 / -272.6 | -686.9 | -167.9 | -158.5 |
| `start_offset_ps` | 63.5 / -86.1 | 6.8 | -103.3 | -65.8 |
| `lock_error_ps` | 10.13 / 10.71 | 11.59 | 14.68 | 15.23 |
| `lock_drift_ps` | 4.28 / 3.86 | 2.52 | 5.99 | 6.63 |
| `lock_flag` | 0 / 0 | 0 | 0 | 0 |
| `seam_error_ps` | 20.13 / 20.67 | 22.34 | 48.02 | 22.06 |
| `launch_gap_ps` | 140.08 / 139.64 | 267.99 | 386.38 | 50.68 |
| `power_mw` | 6.276 / 6.146 | 5.073 | 5.152 | 8.130 |
| `bias_ripple_bound_ps` | 9.37 / 7.26 | 4.94 | 9.81 | 10.31 |
| `ripple_pp_ps`, six-edge held run | 4.86 / 4.68 | 19.90 | 15.27 | 1.74 |
| `ripple_pp_ps`, fourteen-edge held run (`held14.txt`) | not run | 0.93 | 1.99 | not run |
| `model_error_pct` | 7.99 / 8.16 | 3.26 | 9.51 | 7.42 |
| closed run, minutes | 19.7 / 16.6 | 19.1 | 18.0 | 27.0 |
| whole bench without the fit, minutes | 24.6 / 20.9 | 22.8 | 22.6 | 33.8 |
| `pump_en`, `pfd_rst` | logic, logic / bench, bench | bench, logic | bench, logic | bench, logic |

`lock_flag` is 0 at every corner because `lock_window` holds `early` and `late` high whatever the error (see the note "Lock flag stays low in a settled loop"). The start offset missed the 50 to 100 ps at ss_125C_1v71, where the compare of the slow first launch moved the start (see the note "Filter kicks at the start of the loop bench"), and at ss_m40C_1v71 by 3 ps. At tt_25C_1v80 the pump's enable moved the start from -75 ps to +72 ps. With the detector held in reset through the first launch and `pump_en` high from the bench (`tt_run3`), the start read -77.0 ps against the -75 ps that had been set. The fit at every corner took 35 to 37 minutes, so no corner meets the 25 minutes of fit and loop together.

The fourteen-edge held runs were made from the same held decks with only the reference edges and the stop changed, and compared from the eighth launch. The closed run at ff_m40C_1v89 took 27 minutes and the whole bench 34, over the 30 minutes that the specification allows a corner before the two-run form, which was not built then. The ripple figures against six-edge held runs are not valid. The held line had not settled, and at ss_125C_1v71 every rising gap of the locked line was about 1.2 ps shorter than the held line's and every falling gap about 3.5 ps longer, the same in every cycle. At ss_m40C_1v71 the launch gap alone was 10 ps longer in the locked run.

## Runs of both forms

The runs below are design runs of `signoff sim signoff/yanvel.toml loop` from the project root, on the circuits before the loop gain was made flat across the bands (band-weighted pump legs and a 4.55 pF filter), one at a time on the shared machine, started with `LOOP_FORM` set where the table says so. The full-form runs are on commit efb0874 (tt_25C_1v80, ff_m40C_1v89) and ee35c09 (both ss corners), whose full form is that of 0c889de, and the two-run runs on 0c889de. With the committed fits every corner chooses the full form by itself. Open-loop decks that an earlier run of the same corner had simulated were copied from the kept runs of `benches/lib.sh` (the steady run, the line's fit and the reduced fit in the two-run runs, the steady run and the reduced fit in the full-form run at ff_m40C_1v89), so the minutes of those runs are short of a clean run's by the time of those decks. A two-run run at ff_m40C_1v89 on efb0874 with nothing kept took 7.95 minutes, the same as one with its open-loop decks kept, because its critical path is the settling run.

| figure | ff_m40C_1v89, two-run | ss_125C_1v71, two-run | ff_m40C_1v89, full | ss_125C_1v71, full | ss_m40C_1v71, full | tt_25C_1v80, full |
|---|---|---|---|---|---|---|
| `LOOP_FORM` | `two_run` | `two_run` | `full` | unset | unset | unset |
| `lock_error_ps`, `lock_drift_ps` | 15.57, 5.41 (settling run) | 10.12, 3.14 (settling run) | 17.08, 8.59 | 14.52, 5.28 | 15.20, 7.04 | 11.14, 2.68 |
| `start_offset_ps` | -35.4 (settling run) | -39.9 (settling run) | -48.1 | -12.0 | -105.2 | -54.8 |
| `lock_flag` | 1 (settling run) | 1 (settling run) | 1 | 1 | 1 | 1 |
| `seam_error_ps`, `launch_gap_ps` | 22.12, 49.94 (ten cycles) | 21.48, 266.86 (ten cycles) | 22.23, 50.70 | 24.52, 267.46 | 49.45, 385.36 | 20.99, 139.72 |
| `power_mw` | 8.185 (ten cycles) | 5.017 (ten cycles) | 8.185 | 5.015 | 5.177 | 6.186 |
| `ripple_pp_ps` | 1.65 (ten cycles and held run, 3 cycles) | 1.63 (ten cycles and held run, 3 cycles) | 2.43 (15 cycles) | 0.87 | 1.77 | 3.82 |
| `bias_ripple_bound_ps` | 10.21 (ten cycles) | 3.28 (ten cycles) | 10.24 | 3.66 | 9.13 | 6.98 |
| `model_error_pct` | 6.38 over 6 compares (ten cycles) | 3.25 over 6 compares (ten cycles) | 8.01 over 8 | 3.47 | 7.89 | 4.69 |
| `ten_lock_error_ps`, `ten_lock_drift_ps` | 14.14, 3.94 | 10.11, 1.63 | | | | |
| `output_periods_min`, `_max`, `correction_sign` | 10, 10, 1 | 10, 10, 1 | | | | |
| `line_delay_error_ps`, `line_kd_error_pct` | 1.02, 0.70 | -1.86, 0.68 | | | | |
| `loop_minutes` | 8.12 | 5.20 | 9.70 | 7.90 | 6.92 | 7.20 |
| closed runs, ns and the minute of the bench at which each ended | settling 352 at 8.10, ten cycles 193.5 at 6.83 | settling 452 at 5.18, ten cycles 193.5 at 3.50 | 443.5 at 9.67 | 543.5 at 7.88 | 481 at 6.90 | 481 at 7.17 |
| pace, CPU s a simulated ns | settling 1.183, ten cycles 1.678 | settling 0.681, ten cycles 0.873 | 1.300 | 0.822 | 0.809 | 0.831 |
| load average (1 minute) sampled in the run | 2.2, 2.8, 0.3 | not sampled | 2.3, 3.0, 0.5 | 3.6, 1.8 | 1.3, 0.7 | 4.0, 3.3 |

Every full-form figure equals that of the CI run of f0c1cf7. At ff_m40C_1v89 the fitted line ran 1.0 ps slower than the transistor line at the lock point (12438.0 against 12437.0 ps) with a loop-delay gain of 24.68 against 24.51 ns/V, from `line_stage_ps` 619.4, `line_offset_ps` -40.3, `line_kp_ps` 630.7 and `line_kn_ps` -1852.0 ps/V, and at ss_125C_1v71 1.9 ps faster (11886.0 against 11887.8 ps) with 18.17 against 18.05 ns/V, from 581.2, 108.5, 549.6 and -978.6. The ten cycles started 5.7 ps (ff) and 97.4 ps (ss 125 C) from lock after the first steady run's correction (`ten_running_error_ps`, the running error of the second steady run's seventh launch), and their four compares in lock had a mean of 11.5 and 9.3 ps, against 11.5 and 10.9 ps over the hold of the full form. The step response from that mean read -187.7, 36.8, 46.0, 37.5, 28.9 and 17.1 ps at ff_m40C_1v89 and -193.5, 8.9, 23.8, 22.8, 20.5 and 16.3 ps at ss_125C_1v71.

The settling run with the behavioural line cost 1.18 and 0.68 s a simulated ns, against 1.30 and 0.82 for the full form's transistor run at the same corners, and it is the two-run form's critical path. The paces measured here are about a third of those that were recorded for these corners before (3.6 s/ns at ff_m40C_1v89 and 2.1 at tt_25C_1v80, alone on the machine, and 2.9 and 3.1 at the ss corners from the CI run of f0c1cf7), which had set the choice of form, and `benches/loop_pace.txt` now holds those of the full-form runs in this table. The two-run form was also run at ss_m40C_1v71 on the bench as it now stands, with the count between moved `p1` edges and the second offset correction that this corner led to (the note "Two-run form at ss_m40C_1v71"), which the two-run runs in the table did not have: `lock_error_ps` 14.25, `lock_drift_ps` 6.02 and `lock_flag` 1 from the settling run, `seam_error_ps` 54.27, `launch_gap_ps` 385.14, `power_mw` 5.177, `ripple_pp_ps` 1.26 and `model_error_pct` 10.38 from the ten cycles, ten output periods in every cycle, `correction_sign` 1, the line 0.04 ps and 0.8% from the transistor line, and 5.8 minutes for the bench. The counts of the two-run runs in the table read 10 in every cycle by the present rule too, on their saved waveforms. The first two-run runs, on efb0874 at ff_m40C_1v89 and ee35c09 at ss_125C_1v71, started the ten cycles from the logic's own launch and are described in the note "Ten cycles out of lock at ss_125C_1v71".

On the flat-gain circuits (one pump leg of 10 units, band plates on `Cs` and `Cp`) two design runs were made on commit c72cc35, with no run kept between benches. At ff_m40C_1v89 the full form, chosen by the bench (`beta` 0.096, 23 settling cycles, an estimate of 14.2 minutes), gave `lock_error_ps` 17.76, `lock_drift_ps` 3.94, `lock_flag` 1, `ripple_pp_ps` 1.02, `seam_error_ps` 24.32, `launch_gap_ps` 49.06, `power_mw` 8.144 and `model_error_pct` 4.59, its closed run taking 17.4 minutes at 1.51 s a simulated ns with the second run beside it. At ss_m40C_1v71 the two-run form, set by `LOOP_FORM` (`beta` 0.125, 18 settling cycles), gave `lock_error_ps` 15.12, `lock_drift_ps` 4.73 and `lock_flag` 1 from the settling run, and `seam_error_ps` 54.04, `launch_gap_ps` 385.39, `power_mw` 5.142, `ripple_pp_ps` 0.94 and `model_error_pct` 5.65 from the ten cycles, ten output periods in every cycle and the behavioural line 0.24 ps and 0.7% from the transistor line, in 8.3 minutes. Its sign check read 0 on the correction's peak and was changed afterwards (the note "Correction check of the two-run form at the flat loop gain"); that run was not repeated. The sign-off figures of every corner, all from the full form, are those of the CI run in the README.

## Delay modulation checks

`make loop-floor` and `make loop-square` (at `loop_corner`, ss_125C_1v71 unless set, with `loop_fit` naming a fit) hold `vbp` and `vbn` at the replica's output at the fitted lock point. `loop-floor` compares two held runs of different length and must read near zero. `loop-square` adds a 1 mV square wave to `vbn` at the reference rate, high over the rising edges of `p1` to `p10` and low over the falling ones, and compares it with a held run at the middle level. Its expected modulation is built from each edge's mean place in held runs at the high and at the low level, and the target fails when the measured figure is more than 20% from it.

With held runs of six and eight edges compared from the second launch (`build/loop/ss_125C_1v71/floor`), the floor read 43.5 ps over 6 cycles, the settling of the held line described above. The fourteen-edge held run of ss_125C_1v71 (`build/loop/ss125_run2/held14.txt`), its cycles from the eleventh launch against the places of those from the eighth to the tenth, read 1.06 ps, which is the floor that the present window leaves. The square-wave case was stopped before it finished, so it has no result, and neither target has been run as it now stands.

`make loop-400` runs the whole loop once at 40 MHz at tt_25C_1v80 in the band that the fit gives, with the same comparison against the model. It was run once with the circuits of this release before the `vc_window` change, which the bench's manual mode does not read (`build/loop/tt_25C_1v80/400`, with the full fit of `build/loop/tt_25C_1v80/fit`). The fit gives band 6 at `vctrl` 0.651 V with `beta` 0.379, so the settling count is the floor of 8 cycles. The run took 41 minutes on one core while other runs shared the machine, 31 of them in the closed run of 931 ns.

| figure | 400 MHz, tt_25C_1v80 | 800 MHz, tt_25C_1v80 (CI run of de1e055) |
|---|---|---|
| `lock_error_ps` | 16.8 | 10.6 |
| `lock_drift_ps` | 3.0 | 3.4 |
| `lock_flag` | 1 | 1 |
| `seam_error_ps` | 32.3 | 20.6 |
| `launch_gap_ps` | 90.4 | 139.6 |
| `ripple_pp_ps` | 2.47 | 3.84 |
| `bias_ripple_bound_ps` | 17.8 | 7.2 |
| `power_mw` | 5.20 | 6.15 |
| `model_error_pct` | 6.1 | 4.9 |

The step response at 400 MHz, transistors against the model, each less its own lock error, in ps: -194.5 against -200.0 on the step's compare, then 46.5 against 58.8, 50.3 against 55.3, 33.0 against 34.1, 25.3 against 19.5, 15.5 against 11.0, 12.2 against 6.2 and 4.3 against 3.5.

## Runs on the final circuits

After the lock window was mended, the bench was run at tt_25C_1v80 and ff_m40C_1v89 with the fits `build/loop/tt_run3/fit_loop.txt` and `build/loop/ff_run/fit_loop.txt` (run folders `build/coord/loop_CORNER`). The logic declared lock in both, which it never did before the mend.

| figure | tt_25C_1v80 | ff_m40C_1v89 |
|---|---|---|
| `beta`, settling cycles | 0.240, 10 | 0.321, 8 |
| `start_offset_ps` | -85.8 | -81.7 |
| `lock_error_ps`, `lock_drift_ps` | 11.14, 4.40 | 15.26, 8.31 |
| `lock_flag` | 1 | 1 |
| `seam_error_ps`, `launch_gap_ps` | 21.0, 139.6 | 22.0, 50.7 |
| `power_mw` | 6.147 | 8.133 |
| closed run, minutes | 20.9 | 32.8 |

The numerical floor and the square-wave case were run at ss_125C_1v71 with the fit `build/loop/ss125_run2/fit_loop.txt` (`make loop-floor loop-square loop_corner=ss_125C_1v71 loop_fit=...`, run folders `build/loop/ss_125C_1v71/floor` and `square`). Both runs held gave a floor of 1.19 ps peak-to-peak over 8 cycles. A 1 mV square wave on `vbn` at the reference rate read 13.96 ps against the 13.82 ps expected from the measured gain, 1.0% off. The sign-off figures of every corner are those of the CI run in the README.
