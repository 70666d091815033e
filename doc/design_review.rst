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
       fixed-seed mismatch samples at ss 125 C (row ``spacing``), unmet and listed in
       ``signoff/pending``.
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
       faults. The drawn line's configuration is listed in ``signoff/pending``.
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
       was not lowered in this release.
     - Line bench ``d_fast_ps``, row ``fast_band_margin``. The drawn stage's row waits for the
       layout.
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
