# Loop gain across the bands

The loop's normalised gain is `beta = (dD/dvctrl) Icp / (Cs + Cp)`, with D the loop delay of twenty stages and the reset path. The pump mirrors the line's tail through vbn, so its current falls with vctrl as the stage current does, but its band legs give only 17 units at band 0 down to 10 units at band 7 while the line's delay gain grows about 4.5 times from band 0 to band 7. The slope of D was taken from open-loop launches 25 mV inside each end of the control range against the line bench's end points (`benches/blocks/gain.sh`), the pump current from `benches/blocks/pump_band_tb.sp` (larger of up and down) and Cs + Cp from the same testbench.

| corner | band | beta at vctrl_min | beta at vctrl_max |
|---|---|---|---|
| tt_25C_1v80 | 0 | 0.081 | 0.134 |
| tt_25C_1v80 | 2 | 0.212 | 0.261 |
| tt_25C_1v80 | 4 | 0.304 | 0.356 |
| tt_25C_1v80 | 7 | 0.372 | 0.424 |
| ss_125C_1v71 | 0 | 0.056 | 0.105 |
| ss_125C_1v71 | 2 | 0.198 | 0.222 |
| ss_125C_1v71 | 4 | 0.287 | 0.301 |
| ss_125C_1v71 | 7 | 0.359 | 0.362 |
| ss_m40C_1v71 | 0 | 0.094 | 0.177 |
| ss_m40C_1v71 | 1 | 0.198 | 0.282 |
| ff_m40C_1v89 | 0 | 0.114 | 0.138 |
| ff_m40C_1v89 | 2 | 0.199 | 0.278 |
| ff_m40C_1v89 | 4 | 0.301 | 0.382 |

The runs at ss_m40C_1v71 stopped after band 1 and those at ff_m40C_1v89 after band 4. At the 800 MHz lock point of the preset band the slope of D is 23.4, 17.9, 32.6 and 24.8 ns/V at tt, ss 125 C, ss -40 C and ff -40 C (`benches/blocks/seam.sh`), which gives beta of about 0.24, 0.15, 0.25 and 0.34 with the pump current of that band and vctrl.

Every band from 3 up exceeds 0.27 at tt, and band 7 reaches 0.42. The leg weights are linear in the band bits, so the best choice of `kbase`, `k1`, `k2` and `k4` over these two corners (searched up to 12, 12, 24 and 48 units), which is (8, 11, 24, 44), still leaves a spread of 4.1 between the smallest and largest beta, against 7.6 now. Holding beta between 0.05 and 0.2 at every band, corner and range end therefore needs a current that falls with the band's load, such as one decoded leg a band or legs weighted by the band load's own capacitance. The pump is unchanged.
