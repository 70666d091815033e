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
       ``harmonic_hold``. The logic's ``harmonic seen`` through the hold is *pending* with the logic.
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
       calibration failure at either end.
     - Line bench measures both ends of the stated range at every corner. Logic-bench cases
       (40 MHz from band 0, 85 MHz, 35 MHz, temperature ramp) and model cold start: *pending*.
   * - R4
     - A stopped reference left ``lock`` asserted.
     - serious
     - ``ref_monitor`` raises ``lost`` within 60 to 150 ns without the reference as a clock.
     - Block bench ``benches/blocks/ref_monitor_tb.sp`` at the four corners (design run, not in CI).
       Logic and model cases with a stopped reference: *pending*.
   * - R5
     - Band search on a saturation count took about 22 us at 400 MHz from the default band.
     - serious for cold start
     - Band moves on the ``vc_window`` flags at once; stretch row ``cold_start``.
     - Model ``cold_lock_us``: *pending*.
   * - R6
     - Unequal end stages and detector taps put about 100 ps into the output seam.
     - serious
     - Input and dummy stages of the same cell, ``a`` and ``b`` through identical converters
       with equal loads, launcher reset from ``ph9``.
     - Loop bench ``seam_error_ps`` at every corner (row ``output_seam``). Spacing bench with
       mismatch: *pending*.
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
     - Model ``bw_ratio_max`` over bands, range ends and corners, and its unit test (0.050 at
       ``beta`` 0.268, 0.060 at 0.31): *pending*.
   * - R9
     - Ripple taken across cycles includes the loop's own settling.
     - serious
     - Ripple is the largest peak-to-peak within one reference cycle, over hold cycles.
     - Loop bench: ``lock_drift_ps`` over the hold, and ``ripple_pp_early_ps`` from a hold window
       16 cycles earlier beside ``ripple_pp_ps``.
   * - R10
     - The CI time budget left out the faults and the drawn line.
     - minor
     - Both configurations and the faults are budgeted, loop runs start first.
     - The CI run's time is recorded in the release notes of each landing; the faults and the drawn
       line are *pending*.
   * - R11
     - The share lands while an edge is in the line, so the effective ``beta`` is 5 to 10% lower
       than a model that switches at the period's start.
     - minor
     - The model applies a control change at the measured share time.
     - ``model_error_pct`` at every corner: *pending* with the model.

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
     - Block bench ``benches/blocks/launcher_tb.sp`` recovery case. The sequencer's use of the
       reset: *pending* with the logic.
   * - S3
     - With the start band too slow for the reference, ``harmonic`` is set at the minimum-delay
       end, and the sequencer restarts in the same band for ever.
     - serious
     - When ``harmonic`` is set at the minimum-delay end, move one band faster and preset to the
       minimum-delay end; report a calibration failure if the fastest band still sets it.
     - Logic-bench case 40 to 80 MHz: *pending* with the logic.
   * - S4
     - A lock accepted at a band's edge is lost when temperature or supply drift within range
       shortens the stage delay by 2%.
     - serious
     - ``vc_window`` thresholds sit inside the range by the worst drift; the band changes if
       either trips before lock is declared; band overlap is sized for both margins.
     - Model drift case: *pending* with the model.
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
