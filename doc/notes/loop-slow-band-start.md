# Whole loop from reset in band 6

The slow_band bench (`benches/slow_band.sh`) runs the whole loop on transistors at tt_25C_1v80, with the drawn `delay_cell` and `band_load` extracted, every other block its schematic, and the logic of `rtl/` in Icarus through d_cosim. The reference runs at 80 MHz, its edges numbered from 0 at 2 ns as in the loop bench. The bench writes `start_band` = 6 through the register bus on edge 0 and leaves every other register at its reset value. The logic drives the band, `en`, `pump_en`, `preset`, `presethi`, `pfd_rst` and `launch_rst` itself, so the calibration starts from HOLD on the product's own path. The band becomes 6 on edge 3, the 64-cycle preset follows, then the launch, ARM and tracking. The run lasts 120 edges (1493.5 ns), or stops 3 ns after a band bit has left its level in band 6. Its row asks for `band_left` = 1.

On the circuit of commit 857fb8f the band never leaves 6 (`band_left` = 0, `band_reached` = 6, `lock` = 0, `cal_fail` = 0). The preset holds `vctrl` at 0.5195 V and the window's sense node at 0.5238 V, against the `low` threshold of 0.4615 V. `launch_rst` falls 0.35 ns after edge 67, and edge 68 sets `x` 0.26 ns later. The rising edge runs down the line at about 0.98 ns a stage, from `p1` at 1.61 ns after the set to `p9` at 9.50 ns, and `ret` resets `x` 0.12 ns after `p9`. Edge 69 sets `x` again 0.27 ns after the edge, so `x` is low for 2.90 ns. That low pulse narrows in every stage, to 2.08 ns at `p1`, 1.88, 1.61, 1.26 and 0.74 ns at `p5`, and never reaches `p6`. Every phase then stays high and the launcher stays set, so `p9` rises once after the launch and `a` and `b` stand still. The detector leaves reset on edge 70 and gives no `up` or `dn` pulse.

At edge 69 `p5` is already high, so `harmonic` reads 1 on every edge from 69 to 82. When the preset lets go on edge 69 and the pump is enabled, `vctrl` drops by 12 mV to 0.5075 V and stays near 0.509 V, while the sense node follows it slowly to 0.5143 V by edge 81. `low` never rises. Once the harmonic has lasted four live cycles, the sequencer restarts in the same band, since `low` is not set, and `preset` and `launch_rst` rise again 0.35 ns after edge 82. The next launch would come on edge 146, past the end of the run, and would start from the same preset.

The run takes a largest step of 100 ps. The same deck at the loop bench's 20 ps gave every edge of the launch within 20 ps of the 100 ps run, the pulse widths within 21 ps and the same flags at every edge up to edge 76. It then stopped at 970.75 ns, on a falling reference edge during tracking, with "Timestep too small" on `vlogic#branch`, after 1588.8 CPU s (1.64 s a simulated ns). The sign-off run of the bench at 100 ps (`signoff sim signoff/yanvel.toml slow_band --corner tt_25C_1v80`) took 661.7 and 708.4 CPU s for 1493.5 ns (0.443 and 0.474 s a ns) and 11.4 and 12.0 minutes in two runs, and a design run beside other runs took 769 s (0.515 s a ns).

With the launcher that holds a launch until `p5` falls and the sequencer that moves to faster bands on a harmonic after a minimum-delay preset (design run of the bench at tt_25C_1v80 on commit ec41c30), `x` is low for 6.90 ns after the first launch and the pulse reaches `p10`. The line runs at its own pace, `p9` rises 16 times after the launch, every compare asks for less delay (`late` from edge 71), and the pump pulls `vctrl` from 0.5195 V to 0.429 V by edge 87. `harmonic` reads 1 on two edges of every four until a run of four from edge 82, `low` rises on edge 85, and the sequencer presets on edge 88 and moves to band 2 on edge 89 (`band_left` = 1, `band_reached` = 2). The run stopped at 1117.9 ns after 832.4 CPU s (0.745 s a simulated ns) and took 14.1 minutes.

With the harmonic flop sampling `ph5` or `x` (design run of the bench at tt_25C_1v80 on the launcher of 586e552), `harmonic` reads 1 on 14 of the 15 tracking edges, the sequencer presets on edge 82 without waiting for `low`, and the band moves to 2 on edge 83. That run stopped at 1042.9 ns after 676 CPU s (0.648 s a simulated ns) and took 11.4 minutes.
