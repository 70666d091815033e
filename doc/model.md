# Loop model

The loop model is an event-driven C++ simulator of the clock generator with the Verilated control logic (`rtl/yanvel_ctrl.sv`) inside it. It steps from one edge to the next: reference edges, the arrival of each launch at `b`, the detector compare, the pump charge onto `Cs`, the share onto `Cp`, and the reference monitor's timeout. Between events it integrates the filter nodes, the replica's settling and the progress of each launch through the line. Every parameter comes from a fit file of one corner, which the fitting bench writes from block simulations at that corner. The model gives the lock times, the loop bandwidth, the response to a reference phase step and the random jitter, and the logic bench closes the logic's loops around it.

## Loop equations

A launch starts at a rising reference edge and reaches `b` when its progress through the line, taken at the line's own control `v_line`, reaches one:

    integral from t_launch to t_b of dt / (s(t) D(band, v_line(t))) = 1

`D` is the fitted open-loop delay `20 d + r`, interpolated in `vctrl` as the fit's `delay_form` says, and `s(t)` is 1 except in the drift case of the logic bench. With `v_line` constant, `t_b = t_launch + D`. The detector compares `b` of launch `n` with `a` of launch `n + 1`, and all times are taken at `a`, so the reference-to-`a` delay drops out:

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
| `low`, `high` | `vctrl` through the window's sense node (about 53 kohm and 1 pF in `vc_window`, a first-order lag of 53 ns) below the window's low level or above its high level |
| `harmonic` | `ph5` or `x` high at the edge, which is a launch in the line that has not yet reached the fall of its `ph5`, `D / SHARE` after it, with `SHARE` the fitted `harmonic` record (16 d + r in a reduced fit without it) |
| `lost` | set asynchronously once the time since the last reference edge of either polarity exceeds the fitted monitor time, cleared by the next edge |

| output | effect in the model |
|---|---|
| `band` | selects the delay and pump tables at once, also for launches in flight |
| `en` | with `en` low no launch starts |
| `launch_rst` | no launch starts and the line is emptied |
| `pfd_rst` | no compare; after release the first compare is of the first launch that starts with the detector out of reset, which is how the detector's arming behaves |
| `pump_en` | with `pump_en` low the compare moves no charge |
| `preset`, `presethi` | `vs` and `vctrl` relax toward the fit's `preset` levels (`VMIN` and `VMAX` where the fit has none) with the band's fitted time constant (`preset_settle`); `preset` wins when both are set |

The reference is a 50% clock, so a 5 MHz reference gives the monitor 100 ns between edges. A stopped reference stops after its falling edge. Each reference edge arms one launch, and at most one launch waits. It starts at the edge, or, where `ph5` of the launch before is still high, when that `ph5` falls, as the launcher does. A compare pairs the `a` of a launch with the `b` of the launch before it, so a line too slow for the reference runs at its own pace and every compare asks for less delay. The share still happens in a cycle without a compare, so `vs` and `vctrl` stay equal while the detector is held.

At power-up both filter nodes start at 0 V. Reset is held over two reference edges and released a quarter period after the second, which is time zero of every lock time. Register writes go in on the edges that follow, one an edge; the logic takes a start band written during its first preset.

## Fit file

A fit is plain text, one record a line, fields separated by spaces, in SI units. Lines starting with `#` are comments, and the first line of a committed fit names the make target that wrote it. Every record is required except `delay_form`, `loop_band`, `preset` and `noise`. A scalar record may appear once, and a table row once for each band or point. An unknown record, a wrong field count, a field that is not a finite number, a band outside 0 to 7, a missing record, a table that is short or does not grow with `vctrl`, or a file that cannot be read stops the program with a message and status 1.

| record | fields | meaning |
|---|---|---|
| `corner` | NAME | corner name |
| `vdd` | V | supply |
| `range` | VMIN VMAX | stated control range, minimum-delay end first |
| `cap` | BAND CS CP | sampling and main capacitance with the band's plates switched in, F; one row for every band, also in a reduced fit |
| `preset_settle` | BAND TAU | time constant of the filter nodes under preset in the band, s; one row for every band, also in a reduced fit |
| `delay_form` | FORM | `linear` (the default) or `log_spline`, the interpolation of the delay tables |
| `loop_band` | BAND | the fit is the reduced fit of the loop and jitter benches and holds this band alone |
| `delay` | BAND VCTRL D | open-loop loop delay `20 d + r` of one launch, s; at least 6 points a band (4 with `log_spline`), spanning the range, rising with `vctrl` |
| `reset_path` | BAND R | launcher reset path `r` at the band's fast end, s; one row a band |
| `pump` | BAND VCTRL IUP IDN | pump currents, A; at least 3 points a band |
| `pump_offset` | E | `e` at which the pump's net charge in a cycle is zero, s |
| `share` | DELAY WIDTH | share start after the reference edge, and its width, s |
| `replica` | TAU | time constant from `vctrl` to the line's delay, s; 0 for none |
| `window` | LOW HIGH | `vc_window` trip levels, V |
| `lock_window` | W | `lock_window` threshold on `abs(e)`, s |
| `harmonic` | SHARE | loop delay over the time from a launch to the fall of its `ph5` |
| `preset` | LOW HIGH | filter levels under preset at the minimum-delay and the maximum-delay end, V |
| `monitor` | LOST | time from the last reference edge to `lost`, s |
| `noise` | NAME SHAPE WHITE FLICKER | one-sided timing PSD `S(f) = WHITE + FLICKER / f` of the output edges that the source reaches (Jitter bench), in s^2/Hz and s^2; SHAPE is `direct`, `line` or `control`; names unique |

Tables are interpolated linearly in `vctrl` and held at their end values outside. A slope at a range end is that of the table's end segment. With `delay_form log_spline` the delay tables are instead a not-a-knot cubic spline of `ln D` through the points, which holds a cubic exactly, so four points give one cubic. The reader checks the spline's slope at 17 places in every segment and refuses a table whose interpolation does not grow with `vctrl`. Outside the table the delay is held and its slope is the spline's slope at the end.

A fit with `loop_band B` holds the delay, reset path and pump rows of band `B` only, and it may leave out `window`, `lock_window`, `harmonic` and `monitor`. A row of another band is refused. `lockpoint`, `step`, `jitter` and `phase-noise` accept such a fit for band `B`. `figures`, `compare`, `benchmark` and every run with the logic refuse it. `jitter` and `phase-noise` refuse a fit of either kind that holds no `noise` record.

## Fitting benches

`benches/fit.sh` makes a fit at one corner, with the sign-off bench environment (`SIGNOFF_DIR`, `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`), and writes `$SIGNOFF_DIR/fit.txt`. Every deck holds the transistor cells of the corner, and each deck covers all of its points. A record that cannot be made, or a field that is not a finite number, fails the run.

| record | deck and method |
|---|---|
| `delay`, `reset_path` | the open loop reduced to what times the loop delay (below), with `vctrl` forced. Four points a band, equally spaced across the control range, in two ngspice runs side by side (`delay_table` in `benches/lib.sh`), bands 0, 3, 4 and 7 in one and 1, 2, 5 and 6 in the other. Each point is a transient from its own operating point that stops once `b` has arrived, its stop estimated from the band's points before it. The fit's `delay_form` is `log_spline`. `D` is `a` to `b` at the tap buffers' outputs. `r` is `D` less twenty times the mean stage gap of the converter outputs at the band's fast end. |
| `harmonic` | the same waves, `D` over the time from the reference edge to the fall of `ph5`, averaged over the 32 points; two short runs of the same reduced loop at the fastest point check the flop's decision 4% either side of it |
| `pump` | operating points of the pump with `up` or `dn` held on, `vs` at `vctrl`, and `vbn` from the replica loaded by twelve line stages, at three control voltages; the pump has no band input, so the same table is written for every band |
| `pump_offset` | detector, pump, share generator and filter at the preset band and mid-range, `vs` held by a source. After an arming compare, `b` trails `a` by 250 ps, leads it by 250 ps, and then shares its edge. The net charge of each cycle against the error at the pins gives the up and down gains and the error at which the charge is zero. The gains over the steady currents at that point scale the whole pump table. |
| `cap` | the small-signal current at 1 MHz into `vs` and `vctrl` of one filter a band, with the share switch open |
| `share` | share generator and filter of every band, each from its own buffered reference; start after the reference edge and width at half supply in band 0, and the share left undone at the pulse's end in every band (`share_residual_band*_pct`) |
| `preset_settle` | one filter a band under preset low from the top of the control range and one under preset high from the bottom; the time to 63% of the move to the level held at 1.6 us, the slower of `vs` and `vctrl` and of the two directions |
| `preset` | the same runs in band 0, the mean of `vctrl` from 1.5 to 1.6 us under each preset |
| `replica` | a 10 mV step on `vctrl` through about 300 ohm of poly into the replica and the whole line at rest; the time to 63% of the `vbn` move |
| `window` | each `vc_window` comparator on a slow ramp up and down across its own tap; the mean of the two trips |
| `lock_window` | detector and lock window with `e` stepped by 25 ps from 0 to 600 ps each way, one compare every 5 ns. Both flags must be clear at zero error. The record is the smaller of the two switching points. |
| `monitor` | `ref_monitor` after a 40 MHz reference that stops high in one instance and low in the other; the mean time from the last edge to `lost` |

With the argument `loop`, `benches/fit.sh` makes the reduced fit that the loop bench reads. It holds the preset band of `benches/loop_presets.txt` (`loop_band`), with its four delay points in one deck, its reset path and its three pump points, and the pump offset, capacitors, share and replica records, which come from the same decks as in the full fit. It leaves out the harmonic, window, lock window and monitor decks. The loop bench and the jitter bench run it.

The delay table and the harmonic check run on a reduced open loop (`line_fit_netlist` in `benches/lib.sh`), not on the whole clock core that the line bench judges. It holds the reference buffer, the launcher, the replica, the line with its converters and every tap buffer, and the edge detectors of the converters whose outputs a record times (`a`, ph1, ph5, ph9 and ph10). The other six edge detectors are left out, and so are the detector and the lock window on the buffered `a` and `b`, which load both alike. A converter's output load reaches the line through its input pair, so the tap buffers of the untimed phases stay: without them the line ran up to 0.3% slower (the note "Reduced delay deck: loads of the untimed phases"). Both decks were run on bands 0, 3 and 7 at all four points with `delay_table`, side by side, in a design run outside sign-off at tt_25C_1v80 on commit 1f69b92 (corner header of `tools/header`, cells of `signoff/yanvel.toml`). The reduced deck took 53 s for the twelve points and the whole core 103 s. The worst difference in `D` was 0.11%, the harmonic share of each point moved by at most 0.07%, and `r` at the three fast ends by at most 7 ps (0.04% of `D`).

| band | vctrl, V | `D`, whole core, ps | `D`, reduced, ps | difference |
|---|---|---|---|---|
| 0 | 0.425 | 4462.4 | 4460.7 | -0.04% |
| 0 | 0.900 | 10272.0 | 10260.6 | -0.11% |
| 3 | 0.425 | 10912.4 | 10916.1 | +0.03% |
| 3 | 0.900 | 28449.6 | 28469.3 | +0.07% |
| 7 | 0.425 | 19152.6 | 19155.2 | +0.01% |
| 7 | 0.900 | 52624.5 | 52649.2 | +0.05% |

The six inner points of the same bands differed by 0.01 to 0.10%.

The committed fits were made by `make fits` on commit 073f43a, on the whole core, where `benches/lib.sh` still kept runs, so some of their decks were copies of earlier identical runs in the same build folder. The fresh fits of the model bench on the reduced loop, with no run kept, lie within 0.14 to 0.23% of them in the CI run of b527a8b (`fit_change_pct`). Before the band plates, the fresh fits of the runs in Run time (below) lay within the same 0.14 to 0.23% of the fits of that time. At ff_m40C_1v89 this moves the preset band's lock point by 0.5 mV, and `benches/noise.sh` gave `rj_800_ps` 3.28 ps on the fresh fit's delay rows against 3.14 ps on the committed fit's (both runs outside sign-off, side by side, on commit db5f259), mostly in the launcher and bias sources.

A launch of the reduced loop takes about 4 s on one core at tt_25C_1v80, a half to a third of its time on the whole clock core. The choices below keep the records within 0.5% of a tighter or denser run.

| choice | comparison |
|---|---|
| four delay points a band, `log_spline` | Four of the six points of the earlier six-point fits (0, 0.4, 0.6 and 1 of the range), as a cubic in `ln D`, give the other two within 0.17% at ff_m40C_1v89, 0.24% at ss_125C_1v71 and 0.38% at ss_m40C_1v71, against 5.2%, 4.5% and 7.0% when interpolated linearly. The same cubic in `D` is off by up to 1.1%, and a monotone cubic in `1 / D` by up to 0.63%. At tt_25C_1v80 and at ss_m40C_1v71 the new four-point fit lies within 0.23% of all 48 points of the six-point fit, whose shared end points it repeats within 0.08%. The `harmonic` record, now a mean over 32 points, moved by 0.03%. |
| `trtol=1`, `reltol=3e-3`, 200 ps largest step kept | In band 0 at the range's low end, `trtol=7` cut the Newton iterations from 1648 to 468 and moved `D` by 3.2%. With `reltol=1e-2` as well, `D` moved by 0.05% there but by 0.58% in band 3 at the high end, so neither is taken. A 20 ps largest step moved `D` by 0.12%. |
| pump offset deck at an 8 ps largest step, from 5 ps | At tt_25C_1v80 an 8 ps step moved the up gain by 0.06%, the down gain by 0.004% and the offset by 0.09%, and took the deck from 2.0 to 1.5 minutes. A 10 ps step moved the offset by 0.6% (0.14 ps), so it is not taken. |
| replica deck length kept | Taking the settled `vbn` from 22 to 28 ns instead of 50 to 58 ns, so that the deck could stop at 30 ns, left `tau` unchanged at tt_25C_1v80 and moved it by one 10 ps time point (0.6%) at ss_m40C_1v71. |
| noise runs at a 50 ps largest step kept | With the fit of the model bench's run at tt_25C_1v80 on commit 1f69b92, a 100 ps step cut `benches/noise.sh` from 95 to 86 s but moved `rj_800_launcher_ps` from 0.59 to 2.41 ps and `rj_800_ps` from 3.47 to 4.25 ps (design runs outside sign-off, side by side). |
| whole control range kept | The top of the range costs the longest launches, but the window's high level is within 0.04 V of the top at ss_m40C_1v71, the slowest corner, and `beta` and `bw_ratio_max` are taken at both range ends. |

The spline also changes the slope at the range ends, which `beta_min`, `beta_max` and `bw_ratio_max` use. A linear table gives there the secant of its end segment, which is low for a convex curve at the top of the range. In band 7 at tt_25C_1v80 and 0.9 V the six-point fit's end secant is 130.6 ns/V, a cubic in `ln D` through its last four points gives 161.5 ns/V, and the four-point spline gives 161.1 ns/V. With a 100 ps `lock_window` record added to both fits for the comparison (both runs stopped at that record, see doc/notes/lock_window-detector-delay.md), `bw_ratio_max` reads 0.1036 (band 7 at 0.9 V) from the four-point fit against 0.0867 (band 7 at 0.425 V) from the six-point fit, and `rj_800_ps` 3.47 against 3.54. `compare` of the two gives `delay_change_pct` 1.06, which is the linear table's own error at the four-point fit's inner points.

`make fits` runs the fit at every corner of the locked limits, two corners at a time, with the corner header of `tools/header` and the cells listed in `signoff/yanvel.toml`, in `build/fit/CORNER/`. It writes `model/fits/CORNER.fit`, whose first line says that it is generated. The committed fits feed the logic bench and serve as the reference of `fit_change_pct`.

## Model bench

`bash benches/model.sh` is the sign-off bench `model`. It runs `benches/fit.sh` (log in `$SIGNOFF_DIR/fit.log`), then prints `lock_400_us`, `lock_800_us`, `cold_lock_us` and `bw_ratio_max` from `figures`, and `fit_change_pct` from `compare` against the committed fit of the corner. A missing committed fit fails the bench. Comment lines give the band and `vctrl` of the widest bandwidth, the range of `beta` and the bench's run time. The random jitter has a bench of its own (below), so that this one stays short. With the argument `loop` (the sign-off bench `loop`), the bench goes on with `benches/loop.sh`, which makes the reduced fit beside its transistor runs. It then prints no model figures and no `fit_change_pct`, which the `model` bench prints.

## Jitter bench

`bash benches/jitter.sh` is the sign-off bench `jitter`. It makes its own reduced fit with `bash benches/fit.sh loop` (log in `$SIGNOFF_DIR/fit.log`), appends the noise records to it with `benches/noise.sh` (log in `$SIGNOFF_DIR/noise.log`), and prints `rj_800_ps` and `rj_800_SOURCE_ps` of every source from the model's `jitter`, with the `band`, `vctrl_lock_v` and `beta` at which they were taken. The reduced fit holds all that the jitter needs: the preset band's delay rows give the lock point and `K_D`, and its pump rows and the capacitors give `beta`. Comment lines give the numerical floors of the kicked runs and the bench's run time. `rj_800_ps` is an estimate from simulated device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The noise records are taken in the preset band of `benches/loop_presets.txt` at its 800 MHz lock point, read from the fit's delay rows. `.noise` at the bias points of the cycle gives each group's density, fitted as white plus flicker. Small charge kicks in open-loop transients give the impulse sensitivity of an output edge to each node. The integral of the density times the square of the sensitivity, over the kick's time offset, gives each source's timing PSD. A held node's density is the noise current in the source that holds it.

| source | shape | `.noise` bias point | kick, and the edge whose shift is read |
|---|---|---|---|
| `line` | line | a stage at its switching point and at rest | both nodes of stages 2, 4, 6 and 8; the change across the stage at the converter outputs, for 22 nodes up to `p10b` |
| `bias` | line | the replica's `vbn` with twelve stages | a current step on `vbn`; `p10b` |
| `share` | line | none: kT/C of the share on `vctrl`, turned into delay by `K_D` | none |
| `pump` | control | the pump with both switches on | none: the overlap of `up` and `dn` |
| `ref_buf` | direct | at its trip point | `trip`; `ref` |
| `launcher` | direct | while it sets and while it clears `x` | `x`; `ph1` less `ref`, `ph1b` less `ph9` |
| `phase_conv` | direct | both inputs at the line's crossing level, `da` held at mid-rail | `da` or `db`; `clk_out` |
| `edge_trim` | direct | input high, `n` held at mid-rail, mid-code, `vbn` from a source | `n`; `clk_out` |
| `edge_trim_bias` | direct | the output `vbt` of the trims' shared bias block `trim_bias` on the replica's bias | a current step on the clock core's `vbt`; `clk_out` less the phase edge |
| `edge_det` | direct | input high, `x` still high, `pa` held at mid-rail | `pa` or `pb`; `clk_out` |
| `pulse_comb` | direct | one set or one reset input high, `x` held at mid-rail | `x`; `clk_out` |
| `clk_buf` | direct | the first stage at its switch, the buffer driving the 0.3 pF tree | `a1`; `clk_out` |

Every transient is the IP's clock core in the open loop at the lock point, with the detector held, the combiner and the clock buffer on a 0.3 pF tree, launches 15 ns apart so that each starts from rest, a 50 ps largest step and `trtol=1`. One unkicked run gives the crossings at which the kicks are placed. Then three runs go side by side: the line's kicks, and the output path's kicks twice, once positive and once negative. The line's run kicks launches 3 to 7 and reads each edge against the same launch of the unkicked run (`noise_isf_floor_ps` is the largest shift of its unkicked launches 1, 2 and 8). The output path's runs are seven launches long, not nine: they kick launches 2 to 5, one node on each of the 20 `clk_out` edges of a launch, at an offset from that node's own crossing in the unkicked run, which gives every block and direction 5 to 15 kicks across its window (the note "Jitter bench: shorter output-path runs"). A shift is half the difference of the two signed runs, which have the same breakpoints. `noise_out_floor_ps` is that half difference at the unkicked launches 1 and 6. The line's last launch (9) carries a current step on `vbn`, and the output path's last launch (7) one on the trims' `vbt`, with opposite signs in its two runs. Without `trtol=1` the output path's floor was 10 ps, as large as a kick's shift (the note "Jitter bench: time-step floor of the kicks").

| block | node | kick window around its crossing, ps | kick, fC | kicks, rising and falling `clk_out` edges |
|---|---|---|---|---|
| `phase_conv` | `da`, `db` | -350 to +120 | 1 | 10 and 9 |
| `edge_trim` | `n` | -600 to +150 | 1.5 | 20 and 21 |
| `edge_det` | `pa`, `pb` | -400 to +100 | 3 | 10 and 10 |
| `pulse_comb` | `x` | -300 to +150 | 3 | 10 and 10 |
| `clk_buf` | `a1` | -150 to +100 | 2 | 10 and 10 |

The converter of ph9 is never kicked, because ph9 resets the launcher, and a kick there moved every later edge of its launch and, by 3 ps, of the next launch. Each block is kicked at the node that sets the slope of its edge. The trim's input buffer and output inverter, the converter's and the detector's output stages, the combiner's output inverter and the buffer's later stages are not sources. The density of the switching bias point is taken over the whole window, which overstates the noise where a node is only held. Two nodes keep part of a kick from before their window. The trim's node, held high by its pull-up until its input arrives, still kept an eighth of a kick's peak effect at 600 ps before its crossing. The combiner's `x` is held only by its keeper between edges, and at 300 ps before its crossing a kick at tt_25C_1v80 still moved a rising `clk_out` edge by 60% of the peak shift and a falling one by 30%. Its window stops there, because an earlier kick would also move the previous `clk_out` edge, which carries a kick of its own, so the combiner's record leaves out the part of its sensitivity before that.

The jitter bench was run outside sign-off at two corners, on commit 884654f with `benches/lib.sh`, `tools/slot` and `tools/sim` as committed in e5f5756 and the jitter bench's files of the working tree at 05:03 UTC, before the trims' bias block (corner header of `tools/header`, cells of `signoff/yanvel.toml`). The model bench's former figures, from its noise runs at the default `trtol` in the CI run of 3cd7a8c, were 3.44 ps at tt_25C_1v80, 3.42 at ss_125C_1v71, 3.88 at ss_m40C_1v71 and 3.46 at ff_m40C_1v89.

| figure, ps rms | tt_25C_1v80 | ff_m40C_1v89 |
|---|---|---|
| `rj_800_line_ps` | 2.930 | 2.306 |
| `rj_800_bias_ps` | 1.426 | 1.419 |
| `rj_800_share_ps` | 0.207 | 0.149 |
| `rj_800_pump_ps` | 0.288 | 0.200 |
| `rj_800_ref_buf_ps` | 0.012 | 0.011 |
| `rj_800_launcher_ps` | 0.155 | 0.180 |
| `rj_800_phase_conv_ps` | 0.259 | 0.205 |
| `rj_800_edge_trim_ps` | 0.869 | 0.614 |
| `rj_800_edge_trim_bias_ps` | 0.088 | 0.077 |
| `rj_800_edge_det_ps` | 0.093 | 0.078 |
| `rj_800_pulse_comb_ps` | 0.151 | 0.132 |
| `rj_800_clk_buf_ps` | 0.078 | 0.069 |
| `rj_800_ps` | 3.411 | 2.807 |
| `noise_isf_floor_ps` | 1.62 | 0.89 |
| `noise_out_floor_ps` | 2.20 | 1.20 |
| bench, minutes | 16.2 | 23.5 |

The output path adds 0.93 ps in quadrature at tt_25C_1v80 and 0.67 ps at ff_m40C_1v89, most of it from the trims' starved node. The reference buffer and the launcher, 0.50 and 0.79 ps in an earlier design run at the default `trtol`, fall to 0.012 and 0.155 ps with `trtol=1`, because their former records were mostly time-step error (the note "Jitter bench: time-step floor of the kicks"). Each output-path floor is that of two adjacent edges of launch 8 (ph5 and ph6), and the other 18 edges of that launch stay within 0.63 ps at tt_25C_1v80 and 0.29 ps at ff_m40C_1v89.

Each `clk_out` edge passes one side of one converter, one trim, one side of one edge detector, the combiner and the buffer, so its timing error holds one instance of each block. A block's record is the timing variance of one edge, from the worse of the rising and the falling `clk_out` edges, and it is written as a white PSD of twice that variance over `fref` (with its flicker) as though every edge of the 80 MHz sampled sequence carried it. The 20 edges of a reference period have independent errors from the per-edge blocks, and spread over the edge rate only a tenth of their power would fall between 10 kHz and 40 MHz. No credit is taken for that, so each output-path source is counted with the whole variance of the edge that it reaches. The trims' bias is shared by all 20 trims and moves slowly, so its record is exact in this respect. Its density is fitted up to 40 MHz only, since it falls off above the rc's corner of a few MHz.

## Figures

| figure | definition |
|---|---|
| `lock_400_us`, `lock_800_us` | time from reset release to the logic's `lock`, at 40 and 80 MHz, with `start_band` written to the preset band of that frequency |
| `cold_lock_us` | the same with the default start band, the larger of 40 and 80 MHz |
| `bw_ratio_max` | largest `f / fref` of the bandwidth expression over every band at both ends of the control range; `bw_worst_band` and `bw_worst_vctrl_v` say where |
| `beta_min`, `beta_max` | smallest and largest `beta` over the same points |
| `rj_800_SOURCE_ps` | `sqrt(integral of S(f) abs(G(f))^2 df)` from 10 kHz to 40 MHz at an 80 MHz reference, in the preset band at its lock point; from `jitter`, and from `figures` where the fit holds noise records |
| `rj_800_ps` | root sum of squares over the sources |

The preset band of a frequency is the band whose lock point lies nearest the middle of the control range. The lock point is where `D(band, vctrl) = T + e0`. The noise shapes are `G = 1` for `direct` (reference buffer, launcher and the output path), `G = 1 - H` for `line` (delay noise of the line and its bias, and the share's kT/C noise on `vctrl`, which the loop corrects) and `G = H` for `control` (charge noise of the pump). The single-sideband phase noise of the output at `fout = 10 fref` is `10 log10((2 pi fout)^2 S(f) abs(G(f))^2 / 2)`. If a lock does not come within 200 us, the program prints the other figures and exits with status 1.

## Program

`make build/bin/yanvel-model` builds the program, Verilating the logic first. It prints figures as `name = value`, exits with status 1 and a message for a bad fit or a figure that cannot be made, and with status 2 and its usage for an unknown command.

| command | prints |
|---|---|
| `figures FIT` | the figures above, the jitter figures only where the fit holds noise records |
| `lockpoint FIT --fref-mhz F [--band B]` | `band` (the preset band unless given), `vctrl_lock_v`, `beta`, `kd_s_per_v`, and `settle_cycles`, the cycles after which a line started 100 ps short stays within 0.5 ps of lock |
| `step FIT --fref-mhz F --band B --step-ps S --cycles N` | from lock, the reference phase later by S at cycle 0, one line `n e_ps` a compare for `n` from 0 to N - 1 |
| `compare FIT COMMITTED` | the largest relative change of the delay table, the pump table, the capacitors, the reset path, the share, the preset settling and the window's trip levels, each as `*_change_pct`, and the largest of them as `fit_change_pct` |
| `phase-noise FIT [--fref-mhz 80]` | a table with a header line, the offset in Hz and the phase noise in dBc/Hz of each source and of the total, 10 points a decade from 10 kHz to 40 MHz |
| `jitter FIT [--fref-mhz 80]` | `band`, `vctrl_lock_v` and `beta` of the preset band's lock point, `rj_800_SOURCE_ps` of every noise record and `rj_800_ps` |
| `benchmark FIT` | `cpu_ms` of a whole 20 us cold start at 80 MHz |

`compare` needs two fits of the same corner. Curves are compared at the points of each fit that lie inside both, in both directions. The reset path is compared as a share of the band's fast-end loop delay, because `r` can be near zero, the share's start and width as a share of the committed share's end, and the window's trip levels as a share of the committed control range. The supply, range, pump offset, replica, lock window, harmonic, monitor and noise records are not compared.

After a phase step the stepped compare sees the whole step (`e0 - S`). The cycles after it see only the correction the loop has made, so the error changes sign and then decays by about `1 - beta` a cycle.

## Logic bench

`bash benches/logic.sh` builds `build/bin/yanvel-logic-bench`, runs every case at the committed fit of every corner of the locked limits (`model/fits/CORNER.fit`), then runs the logic's Icarus reset test (`benches/logic_reset.sh`) and passes on its `unknown_outputs` line. A missing fit, reset test or output line fails the bench. Each check prints `pass CASE/CHECK/CORNER` or `FAIL CASE/CHECK/CORNER: reason`, and the bench ends with `failures = N` and `cases = N`, the count of cases run.

| case | stimulus | checks |
|---|---|---|
| `cold_800` | 80 MHz from reset, default start band, 30 us | `locks_in_band` (within 20 us, in a band with a lock point), `holds` (no loss of lock after it), `no_cal_fail` |
| `cold_400` | the same at 40 MHz | the same |
| `frequency_change` | lock at 40 MHz from its preset band, 80 MHz from 2 us later | `harmonic_seen` (status bit 2), `lock_clears` (within 1 us), `relocks_at_80mhz` (within 20 us of the loss, in a band with a lock point), `faster_band`, `no_cal_fail` |
| `start_bands` | 40 and 80 MHz from reset with `start_band` written to each band 0 to 7, 3000 edges each | `from_bandB_40mhz`, `from_bandB_80mhz` (lock or calibration failure), `slow_start_left_40mhz`, `slow_start_left_80mhz` (every start band too slow at its minimum-delay preset left), `search_in_preset` |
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
| `filter_follows_band` | a band with twice the capacitance has half the `beta` and its own share ratio, and a preset relaxes with the band's own time constant |
| `white_jitter_direct` | `sqrt(1e-30 (40e6 - 1e4))` s for a white PSD, `sqrt(1e-24 ln 4000)` s for a flicker PSD |
| `loop_shapes` | `1 - H` passes nothing at 1 kHz, `H` passes all of it, `abs(1 - H)^2 = 4 / 1.75^2` at half the reference |
| `reader_missing_file`, `reader_missing_record`, `reader_garbled_number`, `reader_repeated_and_short` | each fails with its message |
| `worst_pick_both_orders` | the largest and the smallest of two unequal values, in both orders |
| `fit_change` | 10% for a main capacitance 10% larger, 9.09% the other way round, fits of two corners refused |
| `log_spline_known_values` | with `ln D` a cubic in `vctrl`, the spline through 4 and through 5 of its points gives `D` to 1e-12 and its slope to 1e-9 relative; held values outside the table; 3 points refused |
| `log_spline_must_grow` | a straight table read as a spline stays within 0.05 ns of straight; a table that bends back between its points and an unknown form are refused |
| `slow_line_runs_free` | a 20 ns line against a 12.5 ns reference with the pump off: a launch at each fall of `ph5` (`D / 1.24` apart), every compare `D - D / 1.24` late, `harmonic` at every edge but the first, `late` at more than half of them |
| `window_sense_lag` | `vctrl` stepped from 0.5 to 0.44 V: the sense node at `0.44 + 0.06 exp(-20 / 53)` V after 20 ns, `low` not yet set, set by 200 ns |
| `loop_fit` | band 2 alone without the logic and noise records: lock point 0.525 V, `beta` 0.25, preset band 2, a step response; another band, the loop spread and a comparison are refused, as is a row of a second band, and the same file without `loop_band` |
| `jitter_of_reduced_fit` | band 2 alone with the linear fit's three noise records: lock point 0.525 V, the white source `sqrt(1e-30 (40e6 - 1e4))` s, the root sum of squares, and the same total as the full fit; the same reduced fit without noise records refused |

## Run time

`make model-benchmark` runs `benchmark` on `tests/cases/model_typical.fit`, a 20 us cold start at 80 MHz with the logic (1600 reference cycles). Three runs on this machine, shared with other simulations, printed `cpu_ms` of 33.7, 34.0 and 23.8. The integration step is 50 ps, or a quarter of the replica's time constant where that is shorter.

The figures of this section were measured before the band plates, whose capacitor, share and preset decks now run per band. The fit is the long part of the model bench. While its two delay decks run, the pump, offset, capacitor, share, preset and replica decks run beside them, so the bench runs three ngspice processes at once and one at a time after the table. The bench was run with `signoff sim signoff/yanvel.toml model` at every corner, one corner after the other, at tt_25C_1v80 and ff_m40C_1v89 on commit 1f69b92 and at the ss corners on c2dd950 (the same decks), with other simulations on the machine (load average of 8 cores read every 30 s during the run). The parts are taken from the run folder's file times.

| part, minutes | tt_25C_1v80 | ss_125C_1v71 | ss_m40C_1v71 | ff_m40C_1v89 |
|---|---|---|---|---|
| model bench | 3.6 | 3.1 | 3.9 | 6.7 |
| delay table, two decks side by side | 1.0 | 1.0 | 1.6 | 2.0 |
| harmonic check, window, lock window, monitor and noise-source decks | 1.2 | 1.1 | 1.2 | 1.4 |
| unkicked and kicked open-loop noise runs | 1.4 | 1.0 | 1.1 | 3.3 |
| load average | 2.7 to 4.9 | 5.8 to 8.4 | 5.9 to 12.4 | 2.8 to 9.3 |

The noise runs and the delay table are the longest parts now. The noise runs are on the whole clock core with the detector, one after the other, because the kicks are placed at the unkicked run's crossings.

With the edge trims the noise runs grew to about 7 minutes at ff_m40C_1v89 under load, after a delay table of about 8 (CI run of 3cd7a8c, 19.8 minutes for the bench). In the fault stage, where sign-off runs the model bench of the filter fault two corners at a time in the order of the limits, the pair of ss_m40C_1v71 and ff_m40C_1v89 followed the pair of tt_25C_1v80 and ss_125C_1v71, and the ff bench alone took 11.4 minutes of the stage's 18.3. Started at once beside the fit from the committed fit's lock point, the noise runs gave the same records and the bench took 8.0 minutes at ff_m40C_1v89 alone on the machine, but in CI the machine ran out of memory (the note "CI: bench minutes over the budget", fourth round), so they run after the fit as before.

The noise runs have since moved to the jitter bench, which runs them with `trtol=1` after its own reduced fit, and the model bench no longer runs them. In the design runs of the Jitter bench section, with other simulations on the machine (load average 3 to 6), the jitter bench took 16.2 minutes at tt_25C_1v80, of which 2.5 for the reduced fit, 5.9 for the noise-source deck beside the unkicked run and 7.7 for the three kicked runs side by side, and 23.5 minutes at ff_m40C_1v89, of which 3.3, 9.3 and 10.0. `trtol=1` makes a launch about three times as long as before.
