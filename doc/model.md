# Loop model

The loop model is an event-driven C++ simulator of the clock generator with the Verilated control logic (`rtl/yanvel_ctrl.sv`) inside it. It steps from one edge to the next: reference edges, the arrival of each launch at `b`, the detector compare, the pump charge onto `Cs`, the share onto `Cp`, and the reference monitor's timeout. Between events it integrates the filter nodes, the replica's settling and the progress of each launch through the line. Every parameter comes from a fit file of one corner, which the fitting bench writes from block simulations at that corner. The model gives the lock times, the loop bandwidth, the response to a reference phase step and the random jitter, and the logic bench closes the logic's loops around it.

## Loop equations

A launch starts at a rising reference edge and reaches `b` when its progress through the line, taken at the line's own control `v_line`, reaches one:

    integral from t_launch to t_b of dt / (s(t) D(band, v_line(t))) = 1

`D` is the fitted open-loop delay `20 d + r`, interpolated linearly in `vctrl`, and `s(t)` is 1 except in the drift case of the logic bench. With `v_line` constant, `t_b = t_launch + D`. The detector compares `b` of launch `n` with `a` of launch `n + 1`, and all times are taken at `a`, so the reference-to-`a` delay drops out:

    e = t_b - t_a = D - T

A reference phase step of `S` (later) makes the stepped period `T + S`. The pump's net charge in the cycle is

    Q = -I (e - e0)        I = I_dn(band, vctrl) if e > e0, else I_up(band, vctrl)

with `e0` the fitted pump offset, so the loop settles at `e = e0`. The pump's time is limited to `T - t_share - w_share`, because the detector's range is one period and the share waits for both detector outputs to reset. The charge lands on the sampling capacitor, `vs += Q / Cs`, and `vs` is held to the stated control range. The share starts `t_share` after the later of `a` and `b`, and it moves charge, not voltage:

    vs = vctrl = (Cs vs + Cp vctrl) / (Cs + Cp)

The line sees the control through the replica:

    d v_line / dt = (vctrl - v_line) / tau

The launch that is in the line when the share lands therefore runs partly on the old control, and the rest of the correction reaches the next launch. For a linear `D`, no share delay and no replica lag this reduces to the first-order sampled loop

    e[n+1] = (1 - beta) e[n]        beta = K_D I / (Cs + Cp)        K_D = dD/dvctrl

and the loop's transfer from reference phase to line delay is

    H(z) = beta z^-1 / (1 - (1 - beta) z^-1)

Its bandwidth is the frequency where `|H|^2 = 1/2`:

    cos(2 pi f / fref) = (2 - 2 beta - beta^2) / (2 (1 - beta))

which gives `f / fref` of 0.050 at `beta` 0.268 and 0.060 at 0.31. The model takes `beta` with the stronger of the two pump currents at the point, and returns 0.5 (the Nyquist limit) where the expression has no solution.

## Events and the logic

The logic is clocked once on each rising reference edge. Its inputs are computed from the model's state just before the edge, and its outputs act on the launch that the same edge starts.

| input | computed from |
|---|---|
| `early`, `late` | the compare of the previous cycle, `e < -W` or `e > W` with `W` the fitted lock window; both 0 when that cycle had no compare |
| `low`, `high` | `vctrl` below the window's low level or above its high level |
| `harmonic` | the ten phase stages, `(D - r) / 2`, longer than the fitted share of the period that has just ended |
| `lost` | set asynchronously once the time since the last reference edge of either polarity exceeds the fitted monitor time, cleared by the next edge |

| output | effect in the model |
|---|---|
| `band` | selects the delay and pump tables at once, also for launches in flight |
| `en` | with `en` low no launch starts |
| `launch_rst` | no launch starts and the line is emptied |
| `pfd_rst` | no compare; after release the first compare is of the first launch that starts with the detector out of reset, which is how the detector's arming behaves |
| `pump_en` | with `pump_en` low the compare moves no charge |
| `preset`, `presethi` | `vs` and `vctrl` relax toward `VMIN` (or `VMAX`) with a time constant of 100 ns, the preset switches and the 21 kohm of the preset divider against `Cs + Cp`; `preset` wins when both are set |

The reference is a 50% clock, so a 5 MHz reference gives the monitor 100 ns between edges. A stopped reference stops after its falling edge. A `b` that has not arrived one period after its `a` is taken as a full period of error, and its launch is dropped. The share still happens in a cycle without a compare, so `vs` and `vctrl` stay equal while the detector is held.

At power-up both filter nodes start at 0 V. Reset is held over two reference edges and released a quarter period after the second, which is time zero of every lock time. Register writes go in on the edges that follow, one an edge; the logic takes a start band written during its first preset.

## Fit file

A fit is plain text, one record a line, fields separated by spaces, in SI units. Lines starting with `#` are comments, and the first line of a committed fit names the make target that wrote it. Every record is required. A scalar record may appear once, and a table row once for each band or point. An unknown record, a wrong field count, a field that is not a finite number, a band outside 0 to 7, a missing record, a table that is short or does not grow with `vctrl`, or a file that cannot be read stops the program with a message and status 1.

| record | fields | meaning |
|---|---|---|
| `corner` | NAME | corner name |
| `vdd` | V | supply |
| `range` | VMIN VMAX | stated control range, minimum-delay end first |
| `cap` | CS CP | sampling and main capacitance, F |
| `delay` | BAND VCTRL D | open-loop loop delay `20 d + r` of one launch, s; at least 6 points a band, spanning the range, rising with `vctrl` |
| `reset_path` | BAND R | launcher reset path `r` at the band's fast end, s; one row a band |
| `pump` | BAND VCTRL IUP IDN | pump currents, A; at least 3 points a band |
| `pump_offset` | E | `e` at which the pump's net charge in a cycle is zero, s |
| `share` | DELAY WIDTH | share start after the reference edge, and its width, s |
| `replica` | TAU | time constant from `vctrl` to the line's delay, s; 0 for none |
| `window` | LOW HIGH | `vc_window` trip levels, V |
| `lock_window` | W | `lock_window` threshold on `abs(e)`, s |
| `harmonic` | SHARE | share of the period above which the ten stages set `harmonic` |
| `monitor` | LOST | time from the last reference edge to `lost`, s |
| `noise` | NAME SHAPE WHITE FLICKER | one-sided timing PSD `S(f) = WHITE + FLICKER / f` of the worst output edge, in s^2/Hz and s^2; SHAPE is `direct`, `line` or `control`; names unique |

Tables are interpolated linearly in `vctrl` and held at their end values outside. A slope at a range end is that of the table's end segment.

## Figures

| figure | definition |
|---|---|
| `lock_400_us`, `lock_800_us` | time from reset release to the logic's `lock`, at 40 and 80 MHz, with `start_band` written to the preset band of that frequency |
| `cold_lock_us` | the same with the default start band, the larger of 40 and 80 MHz |
| `bw_ratio_max` | largest `f / fref` of the bandwidth expression over every band at both ends of the control range; `bw_worst_band` and `bw_worst_vctrl_v` say where |
| `beta_min`, `beta_max` | smallest and largest `beta` over the same points |
| `rj_800_SOURCE_ps` | `sqrt(integral of S(f) abs(G(f))^2 df)` from 10 kHz to 40 MHz at an 80 MHz reference, in the preset band at its lock point |
| `rj_800_ps` | root sum of squares over the sources |

The preset band of a frequency is the band whose lock point lies nearest the middle of the control range. The lock point is where `D(band, vctrl) = T + e0`. The noise shapes are `G = 1` for `direct` (reference buffer, launcher), `G = 1 - H` for `line` (delay noise of the line and its bias, which the loop corrects) and `G = H` for `control` (charge noise of the pump and the share). The single-sideband phase noise of the output at `fout = 10 fref` is `10 log10((2 pi fout)^2 S(f) abs(G(f))^2 / 2)`. If a lock does not come within 200 us, the program prints the other figures and exits with status 1.

## Program

`make build/bin/yanvel-model` builds the program, Verilating the logic first. It prints figures as `name = value`, exits with status 1 and a message for a bad fit or a figure that cannot be made, and with status 2 and its usage for an unknown command.

| command | prints |
|---|---|
| `figures FIT` | the figures above |
| `lockpoint FIT --fref-mhz F [--band B]` | `band` (the preset band unless given), `vctrl_lock_v`, `beta`, `kd_s_per_v`, and `settle_cycles`, the cycles after which a line started 100 ps short stays within 0.5 ps of lock |
| `step FIT --fref-mhz F --band B --step-ps S --cycles N` | from lock, the reference phase later by S at cycle 0, one line `n e_ps` a compare for `n` from 0 to N - 1 |
| `compare FIT COMMITTED` | the largest relative change of the delay table, the pump table, the capacitors, the reset path and the share, each as `*_change_pct`, and the largest of them as `fit_change_pct` |
| `phase-noise FIT [--fref-mhz 80]` | a table with a header line, the offset in Hz and the phase noise in dBc/Hz of each source and of the total, 10 points a decade from 10 kHz to 40 MHz |
| `benchmark FIT` | `cpu_ms` of a whole 20 us cold start at 80 MHz |

`compare` needs two fits of the same corner. Curves are compared at the points of each fit that lie inside both, in both directions. The reset path is compared as a share of the band's fast-end loop delay, because `r` can be near zero, and the share's start and width as a share of the committed share's end. The supply, range, pump offset, replica, window, lock window, harmonic, monitor and noise records are not compared.

After a phase step the stepped compare sees the whole step (`e0 - S`). The cycles after it see only the correction the loop has made, so the error changes sign and then decays by about `1 - beta` a cycle.

## Logic bench

`bash benches/logic.sh` builds `build/bin/yanvel-logic-bench`, runs every case at the committed fit of every corner of the locked limits (`model/fits/CORNER.fit`), then runs the logic's Icarus reset test (`benches/logic_reset.sh`) and passes on its `unknown_outputs` line. A missing fit, reset test or output line fails the bench. Each check prints `pass CASE/CHECK/CORNER` or `FAIL CASE/CHECK/CORNER: reason`, and the bench ends with `failures = N` and `cases = N`, the count of cases run.

| case | stimulus | checks |
|---|---|---|
| `cold_800` | 80 MHz from reset, default start band, 30 us | `locks_in_band` (within 20 us, in a band with a lock point), `holds` (no loss of lock after it), `no_cal_fail` |
| `cold_400` | the same at 40 MHz | the same |
| `frequency_change` | lock at 40 MHz from its preset band, 80 MHz from 2 us later | `harmonic_seen` (status bit 2), `lock_clears` (within 1 us), `relocks_at_80mhz` (within 20 us of the loss, in a band with a lock point), `faster_band`, `no_cal_fail` |
| `reach` | 5 and 10 MHz, both below every corner's reach, and 35 and 85 MHz, from reset | `fails_at_5mhz`, `fails_at_10mhz` (calibration failed and no lock), `locks_at_35mhz`, `locks_at_85mhz` |
| `stopped_reference` | lock at 80 MHz, reference stopped for 1 us from 1 us later | `lock_clears_at_once` (by the monitor's time after the last edge), `lost_in_status` (status bit 4 at the return), `relocks` (within 20 us), `no_cal_fail` |
| `drift` | lock at 80 MHz, the line 20% slower over the next 20 us, then 20 us more | `vctrl_moves` (down by 20 mV or a band change), `locked_at_end`, `band_reaches` (the final band locks the slowed line), `no_cal_fail` |
| `force_band` | 80 MHz with `force` and the band with a lock point nearest the preset band | `band_held`, `locks` (within 20 us), `no_cal_fail` |

A 5 MHz reference has 100 ns between its edges, and the monitor trips 69 to 133 ns after an edge over the four corners. Where the fitted monitor time is under 100 ns, `lost` rises in every half period, the logic stays in hold and never reports a calibration failure, so `fails_at_5mhz` fails there. The check stays in the bench. A 10 MHz reference is below the lowest band's reach at every corner (123 MHz of output at ss -40 C) and clears the monitor, which `fails_at_10mhz` checks.

## Tests

`make model-test` (part of `make test`) builds `build/bin/yanvel-model-tests` and runs it on the hand-written fits in `tests/cases/model_*.fit`. The linear fit has a loop delay of 20 ns/V in every band and 56.25 uA of pump current against 4.5 pF, so `beta` is exactly 0.25.

| test | known answer |
|---|---|
| `first_order_decay` | from a line 100 ps short, the error falls by 0.75 a cycle to 1e-9; lock point 0.525 V; `settle_cycles` 19 |
| `phase_step` | a 100 ps step gives -100 ps, then +25 ps, then a decay of 0.75 a cycle |
| `bandwidth` | 0.050 at `beta` 0.268, 0.060 at 0.31; a negative `beta` fails |
| `loop_spread_of_linear_fit` | `beta_min` and `beta_max` 0.25 |
| `share_keeps_charge` | `Cs vs + Cp vctrl` unchanged through a share, both nodes at 0.5222 V |
| `white_jitter_direct` | `sqrt(1e-30 (40e6 - 1e4))` s for a white PSD, `sqrt(1e-24 ln 4000)` s for a flicker PSD |
| `loop_shapes` | `1 - H` passes nothing at 1 kHz, `H` passes all of it, `abs(1 - H)^2 = 4 / 1.75^2` at half the reference |
| `reader_missing_file`, `reader_missing_record`, `reader_garbled_number`, `reader_repeated_and_short` | each fails with its message |
| `worst_pick_both_orders` | the largest and the smallest of two unequal values, in both orders |
| `fit_change` | 10% for a main capacitance 10% larger, 9.09% the other way round, fits of two corners refused |

## Run time

`make model-benchmark` runs `benchmark` on `tests/cases/model_typical.fit`. It printed `cpu_ms` of 33 to 35 on this machine, for 1600 reference cycles. The integration step is 50 ps, or a quarter of the replica's time constant where that is shorter.
