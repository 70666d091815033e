Design review
=============

The plan was reviewed before design work by reading and hand calculation, each finding with a
concrete failing case. A second reading of the plan and the specification added six more cases.
Each finding below names the test or run that covers it and whether that test exists in this
release. A test marked *pending* is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The logic sampled ``x`` on the reference edge that sets it, so a good lock read as a
       harmonic in every cycle and the sequencer restarted for ever.
     - serious
     - ``harmonic`` is ``ph5`` sampled by a flop on the launcher's own reference node.
     - Line bench, every corner: ``harmonic_half`` (0 expected) and ``harmonic_three_quarter``
       (1 expected), project rows ``harmonic_clear`` and ``harmonic_set``. Loop bench prints
       ``harmonic_hold``. The logic's ``harmonic seen`` status bit: directed testbench case
       ``harmonic``.
   * - R2
     - Standard-threshold PMOS loads stop conducting at ss, -40 C, 1.71 V, where the stage
       reaches only about 520 MHz.
     - serious
     - Low-threshold loads, replica load and PMOS pairs; the corner ss -40 C 1.71 V is signed off.
     - Line, pfdcp and loop benches run at ``ss_m40C_1v71`` in CI.
   * - R3
     - The logic could not see either end of the control range.
     - serious
     - ``vctrl`` and ``vs`` clamped, ``vc_window`` just inside the range, band moves both ways,
       calibration failure at either end. The high threshold is a diode-connected copy of the
       line's load, so it follows the top of the range over the corners
       (``doc/notes/vc_window-ff-400mhz.md``).
     - Line bench measures both ends of the stated range at every corner. Logic bench
       (``benches/logic.sh``, row ``logic_bench``) around the committed fit of every corner: cases
       ``cold_400``, ``frequency_change``, ``reach`` (5 and 10 MHz fail, 35 and 85 MHz lock) and
       ``drift``. Directed testbench cases ``band_high``, ``band_low``, ``fail_slowest`` and
       ``fail_fastest`` (``make logic-directed``).
   * - R4
     - A stopped reference left ``lock`` asserted.
     - serious
     - ``ref_monitor`` raises ``lost`` within 60 to 150 ns without the reference as a clock.
     - Block bench ``benches/blocks/ref_monitor_tb.sp`` at the four corners and the four crossings
       (design runs, ``doc/crossings.md``). Logic-bench case ``stopped_reference`` at every corner's
       fit.
   * - R5
     - Band search on a saturation count took about 22 us at 400 MHz from the default band.
     - serious for cold start
     - Band moves on the ``vc_window`` flags at once; stretch row ``cold_start``.
     - Model bench ``cold_lock_us`` at every corner (stretch row ``cold_start``).
   * - R6
     - Unequal end stages and detector taps put about 100 ps into the output seam.
     - serious
     - Input and dummy stages of the same cell, ``a`` and ``b`` through identical converters
       with equal loads, launcher reset from ``ph9``.
     - Loop bench ``seam_error_ps`` at every corner (row ``output_seam``). Spacing bench with 20
       fixed-seed mismatch samples at ss 125 C (row ``spacing``).
   * - R7
     - ``r`` was budgeted at tt only and reached about 0.55 ns at ss 125 C.
     - serious
     - ``r`` under 300 ps at every corner, the fastest band sized from the measured ``r``.
     - Line bench prints ``r_ps`` and computes ``fout`` from the measured loop delay ``20 d + r``;
       project row ``reset_path``.
   * - R8
     - ``beta`` grows with the band's load because the pump follows the stage current.
     - serious
     - Pump legs switched by the band bits, weighted like the band loads.
     - Model bench ``bw_ratio_max`` over every band and both range ends at every corner (row
       ``loop_bandwidth``), and its unit test (0.050 at ``beta`` 0.268, 0.060 at 0.31). The first
       pump legs left ``beta`` from 0.08 to 0.42 at tt; see ``doc/notes/charge_pump-beta-tracking.md``.
   * - R9
     - Ripple taken across cycles includes the loop's own settling.
     - serious
     - Ripple is the largest peak-to-peak within one reference cycle, over hold cycles.
     - Loop bench: ``lock_drift_ps`` over the hold, and ``ripple_pp_early_ps`` from a hold window
       16 cycles earlier beside ``ripple_pp_ps``.
   * - R10
     - The CI time budget left out the faults and the drawn line.
     - minor
     - Both configurations and the faults are budgeted. Sign-off starts the benches in the order
       of the limits' rows, so the loop bench starts after the line, spacing and pfdcp runs.
     - Each bench's minutes per corner from the CI run are in ``doc/ci_minutes.md``, with the
       faults and the drawn cells' configuration ``yanvel_stage``.
   * - R11
     - The share lands while an edge is in the line, so the effective ``beta`` is 5 to 10% lower
       than a model that switches at the period's start.
     - minor
     - The model applies a control change at the measured share time.
     - Loop bench ``model_error_pct`` at every corner (row ``model_agreement``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - From a cold start with an idle detector and a short line, the first ``a`` sets ``up`` and
       the detector pairs ``a(n)`` with ``b(n)`` for good, asking for less delay in every cycle.
     - serious
     - ``pfd`` has a reset input, and after its release it is armed only by a falling edge of
       ``a``, so that the first edge it accepts is ``b``.
     - Loop bench starts from a detector held in reset with the line 200 ps short
       (``start_offset_ps``). Block bench ``benches/blocks/pfdcp_tb.sp`` has the arming case.
   * - S2
     - A launcher that powers up with ``x`` high and every phase high never clears, and nothing
       can reset it.
     - serious
     - ``launcher`` has a reset input that clears and holds ``x``; the sequencer asserts it at
       reset and at every restart, long enough to empty the line.
     - Block bench ``benches/blocks/launcher_tb.sp`` recovery case. The sequencer holds
       ``launch_rst`` through every ``PRESET`` (``doc/logic.md``), checked by the directed
       testbench cases ``startup`` and ``sweep`` and by the Icarus reset test (row ``logic_reset``).
   * - S3
     - With the start band too slow for the reference, ``harmonic`` is set at the minimum-delay
       end, and the sequencer restarts in the same band for ever.
     - serious
     - When ``harmonic`` is set at the minimum-delay end, move one band faster and preset to the
       minimum-delay end; report a calibration failure if the fastest band still sets it.
     - Logic-bench case ``frequency_change`` (40 to 80 MHz, harmonic in a slow band) at every
       corner's fit, and directed testbench case ``harmonic``.
   * - S4
     - A lock accepted at a band's edge is lost when temperature or supply drift within range
       shortens the stage delay by 2%.
     - serious
     - ``vc_window`` thresholds sit inside the range by the worst drift; the band changes if
       either trips before lock is declared; band overlap is sized for both margins.
     - Logic-bench case ``drift`` (temperature and supply drift after lock moving ``vctrl`` toward
       a window edge) at every corner's fit.
   * - S5
     - A fastest band budgeted at 0.5 ns at ss passes on the schematic but reaches only about
       633 MHz after the 55% slowdown that extraction can bring.
     - serious
     - Budget the schematic fastest band at ``d`` of at most 0.39 ns at both ss corners.
     - Line bench ``d_fast_ps``; project row ``fast_band_margin`` at both ss corners.
   * - S6
     - The ripple figure weighted only ``vbp``, while ``vbn`` also moves the stage delay.
     - serious
     - The loop bench measures the delay sensitivity to ``vbp`` and to ``vbn`` and weights both.
     - Loop bench ``kd_vbp_ps_per_v``, ``kd_vbn_ps_per_v`` and ``ripple_pp_ps`` from both waveforms.

Review after the first transistor loop
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A fastest-band budget of 0.5 ns at ss leaves no room for extraction, and a lower line gain
       could spend the margin that the schematic now has.
     - serious
     - The schematic budget of 390 ps at both ss corners is the floor of any gain change. The gain
       was not lowered. The line's two leaf cells are drawn, and the row is judged on their
       extracted netlists.
     - Line bench ``d_fast_ps``, row ``fast_band_margin``, on the extracted ``delay_cell`` and
       ``band_load``. Stage bench ``d_fast_ps``, row ``stage_fast`` of ``yanvel_stage``, on one
       extracted stage between extracted stages.
   * - T2
     - The loop bench cannot settle at ss 125 C from 200 ps, hold twice, step and refit within 20
       minutes a corner.
     - serious
     - The loop starts 50 ps short of the running lock point from the committed fit, settles
       for a count from the corner's own ``beta``, holds once for 16 cycles and then takes the
       reference step in the same run. The held run of eleven edges and the gain launches start
       halfway through the hold, from the bias of its first half, and the reduced fit of the
       preset band runs beside the transistor runs.
     - Bench minutes per corner from the CI run, in ``doc/ci_minutes.md``: 25.3 to 25.9 minutes
       under load at tt, ss 125 C and ss -40 C, 34.7 at ff -40 C (open items ``ci_time`` and
       ``loop_two_run_form``).
   * - T3
     - A logic bench on committed fits goes stale when the line changes, and CI stays green.
     - serious
     - The model bench compares its fresh fit with the committed fit of its corner.
     - Model bench ``fit_change_pct`` at every corner, project row ``fit_change`` (at most 2%).
   * - T4
     - An 85 MHz reference cannot end in calibration failure, because the fastest band reaches
       well past 850 MHz.
     - serious
     - 35 and 85 MHz must lock. The failure case uses 5 MHz (and 10 MHz), far below every corner.
     - Logic-bench case ``reach``.
   * - T5
     - ``lost`` through a synchroniser clocked by the reference never rises once the reference has
       stopped.
     - minor
     - ``lost`` clears lock and sets the hold flops asynchronously, and is released through two
       flops on the returning reference.
     - Logic-bench case ``stopped_reference`` and the Icarus reset test (row ``logic_reset``),
       which the planted fault ``cal_fail_reset_missing`` must fail.

Review of the corners' release
------------------------------

The release with the logic, the model and the four corners was read and run against the plan.
The loop gain and the stage spacing missed by a factor of two to four, so the plan was changed
(the same pump current in every band with band-scaled filter plates, and a spacing trim). The
changed plan was read again against the measured figures of that release, and U6 to U10 are
the faults found in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - Band-weighted pump legs fall only from 17 to 10 units while the line's gain grows as
       ``1 + 0.67 code``, so ``beta`` ran from 0.051 to 0.692 and ``bw_ratio_max`` from 0.084 to
       0.214. A pump decoded to a fifth of band 0's current missed the static error.
     - serious
     - The pump has one leg of 10 units and no band input. Binary plates on the band bits, weighted
       0.67, 1.33 and 2.67 of the base like the band loads, scale both ``Cs`` and ``Cp``
       (``doc/notes/loop_filter-band-plates.md``).
     - Model bench ``bw_ratio_max`` over every band and both range ends at every corner (row
       ``loop_bandwidth``). The pfdcp bench runs band 0 and band 7 at both ends and the middle of
       the control range and reports the worst (row ``static_phase``).
   * - U2
     - The spacing budget of 5 ps sigma a stage was six times low, and sizing within the fastest
       band's margin cannot reach it.
     - serious
     - The converter's input pair is 4 by 0.3 um and its pull-ups 0.84 by 0.3 um, four times their
       former areas, with the band loads' base plate cut to about 9 fF. A gate load on the first
       phase stage and about 10 ps of RC on the launcher's outputs bring the first stage in line
       (``doc/notes/delay_line-first-stage.md``). A 6-bit trim after each converter output that
       reaches an edge detector moves each of the twenty output edges, with its codes in the
       register block, mid-code at reset (``doc/notes/edge_trim-step.md``).
     - Spacing bench at ss 125 C with 20 fixed-seed mismatch samples: it measures the untrimmed
       edges, computes the codes, applies them and measures again, and prints the trimmed figure
       (row ``spacing``) beside ``error_untrimmed_ps``. Logic bench case ``trim_codes`` and the
       reset test for the registers.
   * - U3
     - Every ngspice run was kept under a hash and copied into other benches and into the faults'
       copies, so a figure could come from another bench's run or from the unpatched design.
     - serious
     - The store is removed. Every bench simulates every deck that it reads.
     - ``spice`` in ``benches/lib.sh`` runs each deck in the bench's own folder. Each fault's copy
       runs its row's bench whole at every corner (``filter_plate_missing`` the whole model bench),
       with the fault stage's minutes in ``doc/ci_minutes.md``.
   * - U4
     - The loop benches, the longest, started 10 to 11 minutes into CI behind the line, spacing
       and pfdcp runs.
     - minor
     - Locked rows reordered, loop and model first. No limit changed.
     - Start minute of every bench in ``doc/ci_minutes.md``.
   * - U5
     - At ss 125 C with low passives the output path gives no clock, and six more crossing cases
       miss a row or a budget.
     - serious
     - The edge detector's delay is an nmos in series with the poly resistor, restored by a pmos,
       and its pulse ends on a device, so the pulse follows the devices. The detector's reset
       pull-ups are wider. The window thresholds and the preset levels come from a copy of a line
       stage's low side, so they follow the ends of the control range. The replica start-up is
       kicked from ``en``. The reference buffer's input is wider with a stacked keeper, and still
       misses its budget (``doc/notes/ref_buf-input-lag.md``).
     - ``crossings`` bench rows ``crossing_outpath``, ``crossing_pfdcp``, ``crossing_pfd_reset``,
       ``crossing_ref_buf``, ``crossing_pulse_width``, ``crossing_preset_low``,
       ``crossing_vc_window`` and ``crossing_replica_startup``, and ``make crossings`` over every
       block at every crossing (``doc/crossings.md``). ``crossing_ref_buf`` is *pending*.
   * - U6
     - With ``Cs`` fixed and ``Cp`` scaled up to 5.7 times, the share ratio falls to about a sixth
       in band 7 and the cold start at 400 MHz at ff -40 C passes 20 us.
     - serious
     - ``Cs`` is scaled with ``Cp``, so ``Cs / (Cs + Cp)`` is 0.113 in every band. The share switch
       grows with the band in segments, and the preset divider is switched on only in preset.
     - Logic-bench cases ``cold_400`` and ``cold_800`` at every corner's committed fit, and model
       bench ``cold_lock_us`` (stretch row ``cold_start``).
   * - U7
     - At the new preset-band ``beta`` the closed transistor run needs 17 to 28 settling cycles,
       about 40 minutes alone at ff -40 C at the 3.6 s a simulated ns recorded then.
     - serious
     - The two-run form of the specification wherever the full closed run would pass 30 minutes
       alone, the full run elsewhere (``doc/loop.md``). On this machine the whole loop runs at 0.8
       to 1.3 s a simulated ns alone, so the full run, whose settling count of 35 to 56 cycles runs
       from 100 ps to 1 ps, is estimated at 11 to 21 minutes and kept at every corner.
     - Loop bench at every corner, printing the form it ran, with its minutes in
       ``doc/ci_minutes.md``.
   * - U8
     - Without shared runs the model bench runs its whole fit, and the filter fault reruns it at
       four corners, which would put CI near 73 minutes.
     - serious
     - The fit's delay table runs on the open loop reduced to what times ``20 d + r``, two decks side
       by side. A table of the two decks on the same points is in ``doc/model.md`` (worst 0.11%).
     - Model bench minutes and the fault stage's minutes in ``doc/ci_minutes.md``.
   * - U9
     - A trim that moves one output edge carries the sum of the stage errors before it, and a trim
       ahead of the ``ph9`` tap adds to ``r``.
     - serious
     - The trims sit after the tap buffers' branch point, so ``r``, ``a``, ``b`` and the harmonic
       flop see none of their delay, and the range of 32 codes down and 31 up is checked against
       the codes that the search computes in every sample.
     - Spacing bench prints ``code_largest_offset`` against ``code_offset_end`` and
       ``codes_clipped``. Line bench row ``reset_path`` at every corner.
   * - U10
     - Extraction raises the line's gain by up to 55% with the pump current unchanged, so a
       schematic ``beta`` near 0.19 becomes 0.27 to 0.30 on the drawn line.
     - serious
     - The schematic ``beta`` is held to 0.17 at most at every band, range end and corner. The
       plates are reweighted from the extracted gain if the drawn line's ``beta`` passes 0.2
       anywhere, which it does not.
     - Model bench ``bw_ratio_max`` and its printed ``beta`` range at every corner, on the fit of
       the line with the extracted ``delay_cell`` and ``band_load``.
   * - U11
     - A short excursion drops lock and forces a whole band search, a reference above the range
       makes the search alternate without end, a released override can leave the loop locked past
       a window threshold, and a disturbed edge is reported as a harmonic.
     - serious
     - Lock falls on a count of bad cycles less clean ones that reaches 128, and a loss does not
       preset. The search keeps the range of bands that can still lock and fails when it closes,
       with a stall limit of 1024 cycles. A window flag that lasts 64 cycles in lock moves the band.
       ``harmonic`` acts and sets its status bit only after 4 cycles (``doc/logic.md``).
     - Logic-bench cases ``short_excursion``, ``sustained_error``, ``above_range``,
       ``window_in_lock``, ``status_bits`` and ``lock_loss`` at every corner's committed fit, and
       ``force_change`` for a forced band taken through a preset.

Review of the crossings' repairs
--------------------------------

The repairs of the crossings and the logic's new search were read again against their own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The search halves the bands left from the middle band 3 in place of the fastest, so the
       first move can land at the maximum-delay end of a band where the line is a harmonic. At
       ss -40 C and 800 MHz the cold start takes one more preset and 3.55 us against 2.81 us.
     - minor
     - None needed. A lasting ``harmonic`` without ``low`` presets the same band to its
       minimum-delay end, and every cold start is under 10 us.
     - Logic-bench cases ``cold_400``, ``cold_800`` and ``frequency_change`` at every corner's
       fit, and model bench ``cold_lock_us`` (stretch row ``cold_start``).
   * - V2
     - The window's copy of a line stage draws 143 to 363 uW over the corners and crossings (about
       230 uW at tt), over the plan's 0.2 mW for every monitor and comparator together.
     - minor
     - None yet. Copies with longer devices could not hold the high threshold both under the top
       of the range at ss -40 C 1.89 V and above the 0.88 V that 35 MHz needs at ff -40 C. The IP
       stays far under its 12 mW.
     - Loop bench ``power_mw`` at tt (row ``power``), and logic-bench check
       ``reach/locks_at_35mhz`` at ff -40 C.
   * - V3
     - The edge detector's pulse keeps 2.3 ps to the 150 ps end of its budget at ff -40 C and 5.1
       ps to the 250 ps end at ss 125 C. With mismatch it reaches 145 to 267 ps, and extraction
       will lengthen it.
     - serious for the drawn output path
     - The gate load that centres the pulse is to be reduced by the extracted wire load when the
       detector is drawn (``doc/notes/edge_det-device-width.md``).
     - Rows ``crossing_outpath`` and ``crossing_pulse_width``, and the output path and converter
       testbenches in ``make crossings``.

Review of the trimmed release
-----------------------------

The release with the edge trims, the band-scaled filter, the mended crossings and the lock
ride-through was read and run, and then a reviewer given the specification, the changed plan,
the locked limits and the measured figures hunted faults in the change (W7 to W11).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - The trim's step is a fixed gate load over a copy of the tail current, while the stage
       errors scale with the stage delay, so at 400 MHz the worst edge needs more codes than the
       range holds.
     - serious
     - ``trim_bias`` gives every trim a copy of the tail current divided by the band loads' ratio
       (a mirror with 3 units and 2, 4 and 8 more on the band bits), so the step follows the band
       (``doc/notes/edge_trim-band-step.md``).
     - Trim testbench ``benches/blocks/trim_step.sh``: step over ``d`` in every band at both ends
       of the control range at three corners. The spacing bench at 40 MHz is a case of
       ``make spacing-sweep``, run over the twenty samples on edd0cad: the codes lie within 19 of
       mid-code, none clipped, and leave 19.3 to 63.8 ps at 400 MHz on 19 samples; sample 8 failed
       (*pending*, ``spacing_sweep``).
   * - W2
     - Codes set at test hold only in the band and temperature where they were found.
     - serious
     - The spacing row is judged with codes found at 25 C and 1.80 V on the same sample and
       applied at ss 125 C in the band that the search picks there, and the test band is written
       to ``start_band`` with the codes (``doc/logic.md``, Edge trims).
     - Spacing bench, every sample: ``error_ps`` from test-condition codes, ``test_band`` and
       ``corner_band`` printed.
   * - W3
     - All six trim bits switch through the same minimum drivers, so the step across the top bit
       was 2.0 ps at ss 125 C and 11.0 ps at tt against a mean of about 5.
     - serious
     - Bit drivers scaled with the bit's weight, and bits 3 to 5 sized on the trim testbench.
     - Trim testbench: every code's step at three corners, worst against half a step.
   * - W4
     - The jitter estimate had no source after the line.
     - minor
     - The phase converter, edge trim and its bias, edge detector, pulse combiner and clock
       buffer are sources of their own, by ``.noise`` at their bias points and a charge kick on
       each switching node, in a bench of its own.
     - Jitter bench ``benches/jitter.sh`` at every corner, row ``random_jitter``, with each
       source's share printed.
   * - W6
     - CI took 55 to 68 minutes against its 60-minute bound, with about twenty ngspice runs alive
       at once on 8 cores.
     - serious
     - Every ngspice run of every bench takes one of as many slots as cores (``tools/slot``,
       ``flock``), the closed loop runs ahead of the rest; the noise runs left the model bench for
       the jitter bench.
     - Bench minutes and core-minutes per corner from each run's slot times in
       ``doc/ci_minutes.md``: the runs of ``.ci/run`` on b0ef13c and bebea89 took 56.2 and 52.6
       minutes, the spec checks 48.8 and 45.2 with their eight slots busy throughout; the run on
       edd0cad failed at 60.5 minutes on a lost job status, since fixed (the note "Benches: a
       finished job's status lost to a reused pid").
   * - W7
     - A load switched by the band bits on the trim's node adds the same delay to every code and
       leaves the step as it was.
     - serious
     - The trim's current follows the band, not a load on its node (W1).
     - Trim testbench, step over ``d`` in every band.
   * - W8
     - Even a step that follows the stage cannot carry one set of codes across bands.
     - serious
     - Measured first on samples 1 and 2: codes carried from band 0 to band 1 at ss 125 C keep 35
       to 42 ps, codes carried from the test condition to the corner in band 1 keep 9 to 12 ps
       (``doc/notes/edge_trim-band-codes.md``). The part stays in its test band through
       ``start_band``, with a band move only at the ends of the control range.
     - ``benches/blocks/spacing_bands.sh`` (outside CI); spacing bench ``test_band`` and
       ``corner_band``; ``make spacing-sweep`` over the twenty samples on 31f25b1: codes carried
       from test band 1 to band 0 keep 13.6 to 34.6 ps, three samples over 25 ps, while every
       sample's search ends in band 1 at both conditions.
   * - W9
     - A form chosen from CI's paces sent tt to the two-run form, because twenty runs shared 8
       cores.
     - serious
     - The slot pool of W6, with every run of the loop bench ahead of the other benches' runs;
       ``benches/loop_pace.txt`` holds the closed runs' paces measured with the pool in CI, and
       the loop bench keeps the full form wherever they give at most 30 minutes.
     - Loop bench ``full_closed_estimate_minutes``, ``loop_two_run`` and the printed paces per
       corner: in the run of ``.ci/run`` on b0ef13c the full form at tt_25C_1v80, ss_125C_1v71 and
       ss_m40C_1v71 (estimates 23.4, 24.2 and 19.5 minutes) and the two-run form at ff_m40C_1v89
       (36.8), whose bench took 26.8 minutes (``doc/loop.md``).
   * - W10
     - Spacing at two conditions, the jitter bench and a supply run do not fit the bound.
     - serious
     - The spacing bench holds three runs at each condition (the search and two runs at the lock
       point); the other bands, 40 MHz and codes found at the corner are ``make spacing-sweep``.
       Core-minutes are counted in ``doc/ci_minutes.md``; the jitter bench's output-path runs
       stop after seven launches (the note "Jitter bench: shorter output-path runs").
     - Core-minutes per bench from the slot times of the run of ``.ci/run`` on b0ef13c (about
       380 in its spec check, of which spacing 95 and jitter 78); the sweep's records in
       ``doc/notes/edge_trim-band-codes.md``.
   * - W11
     - At the test condition there is no fit and no preset band, so a bench that defaults to a band
       hides the band change.
     - serious
     - The spacing bench walks the logic's own search on the sample at each condition, the window
       thresholds read from the sample's own ``vc_window`` there.
     - Spacing bench prints ``test_band``, ``corner_band`` and the search paths for every sample.
   * - W12
     - A band too slow at its minimum-delay preset froze the line, and the search preset it for ever.
     - serious
     - A launch waits for ``ph5`` to fall; such a harmonic moves faster.
     - Rows ``line_running``, ``slow_band_start``; logic case ``start_bands``.
