# Filter kicks at the start of the loop bench

The loop bench starts the filter at a set distance from lock with `.ic` on `vctrl` and `vs`, and the control logic enters manual mode on reference edge 3. In the first run with the logic driving `en`, `pump_en`, `pfd_rst` and `launch_rst` (tt_25C_1v80, `build/loop/test_tt`), `vbn` took about 20 ns to rise from 0 to 0.82 V after `en`, and `vctrl` rose by 4.4 mV as the replica started. The first launches ran on a bias that was still moving, and the detector's first compares were far from the start that had been set.

With `en` held high by the bench and `pump_en` still from the logic (`build/loop/tt_run`), `vs` rose from 0.6613 V to 0.675 V between the release on edge 3 and the first launch on edge 4, with neither `up` nor `dn` pulsing, and the shares carried it to `vctrl`, which reached 0.6685 V. The second compare read +72 ps where -75 ps had been set. A run of the same deck to 80 ns with `pump_en` also held high from the operating point (`build/loop/start_test`) kept `vs` within 0.3 mV of its start until the first compare at 65.5 ns, so the rise comes from enabling the charge pump.

The bench now holds `en` and `pump_en` high from the operating point, and the logic drives the band, `pfd_rst` and `launch_rst`. In the normal start-up sequence the pump is enabled in `ARM` as the preset is released, so the same rise of `vs` will be part of every start from a preset. It is well inside the loop's pull-in, but the charge pump's enable path has not been looked at for its cause.

The first launch after the launcher's release is also slower than the ones that follow. At ss_125C_1v71 (`build/loop/ss125_run2`) the first compare read +493 ps with the running line set 75 ps short, and its pump charge moved the second compare to +16.7 ps against a lock error of +9.9 ps. In the sequencer's normal start two launches pass in `LAUNCH` before the detector leaves reset, and manual mode skips that state. The bench now keeps the detector in reset through the first launch.
