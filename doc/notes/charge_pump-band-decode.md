# charge_pump: pump current decoded from the band

The loop's normalised gain `beta = (dD/dvctrl) Icp / (Cs + Cp)` reached 0.424 at tt and 0.615 at ss -40 C in band 7 with the binary-weighted legs, because the line's delay gain grows about fivefold from band 0 to band 7 while the legs took the pump from 17 units down to only 10. A linear weighting of the band bits cannot follow the inverse of that gain (see `charge_pump-beta-tracking.md`).

A pump was simulated with a base leg of 3 units, which is on whenever `en` is high, and five legs that are each on in the bands from 0 up to their own, decoded from `b2`, `b1` and `b0` by one static gate each.

| leg | on in bands | units |
|---|---|---|
| base | 0 to 7 | 3 |
| 5 | 0 to 5 | 1 |
| 3 | 0 to 3 | 1 |
| 2 | 0 to 2 | 2 |
| 1 | 0 and 1 | 3 |
| 0 | 0 | 7 |

Bands 0 to 7 therefore get 17, 10, 7, 5, 4, 4, 3 and 3 units. Band 0 keeps its 17 units and the unit device, and the leg nodes carry the same 17 units of drain as before, so the detector and pump at band 0 are unchanged. The decoded pump is not in `circuits/charge_pump.spice`, because its static error in the upper bands exceeds the lock rows' 80 ps (`charge_pump-low-current-offset.md`). Its netlist is kept with the runs, in `build/circuits2/charge_pump.decoded.spice`.

The slope of D came from `benches/blocks/gain.sh` (open-loop launches 25 mV inside each end of the control range), the current from `benches/blocks/pump_band_tb.sp` (larger of up and down) and `Cs + Cp` from the same testbench. Each cell gives beta at vctrl_min and at vctrl_max.

| corner | band | beta before | beta after | pump current after, uA |
|---|---|---|---|---|
| tt_25C_1v80 | 0 | 0.081, 0.134 | 0.081, 0.134 | 94.4, 21.4 |
| tt_25C_1v80 | 1 | 0.155, 0.203 | 0.097, 0.127 | 55.5, 12.6 |
| tt_25C_1v80 | 2 | 0.212, 0.261 | 0.099, 0.122 | 38.9, 8.8 |
| tt_25C_1v80 | 3 | 0.275, 0.318 | 0.098, 0.113 | 27.8, 6.3 |
| tt_25C_1v80 | 4 | 0.304, 0.356 | 0.094, 0.110 | 22.2, 5.0 |
| tt_25C_1v80 | 5 | 0.332, 0.387 | 0.111, 0.129 | 22.2, 5.0 |
| tt_25C_1v80 | 6 | 0.369, 0.410 | 0.101, 0.112 | 16.7, 3.8 |
| tt_25C_1v80 | 7 | 0.372, 0.424 | 0.111, 0.127 | 16.7, 3.8 |
| ss_125C_1v71 | 0 | 0.056, 0.105 | 0.056, 0.105 | 68.1, 15.7 |
| ss_125C_1v71 | 1 | 0.141, 0.169 | 0.088, 0.105 | 40.0, 9.2 |
| ss_125C_1v71 | 2 | 0.198, 0.222 | 0.092, 0.103 | 28.0, 6.4 |
| ss_125C_1v71 | 3 | 0.257, 0.272 | 0.092, 0.096 | 20.0, 4.6 |
| ss_125C_1v71 | 4 | 0.287, 0.301 | 0.088, 0.092 | 16.0, 3.7 |
| ss_125C_1v71 | 5 | 0.325, 0.331 | 0.108, 0.110 | 16.0, 3.7 |
| ss_125C_1v71 | 6 | 0.342, 0.350 | 0.093, 0.095 | 12.0, 2.8 |
| ss_125C_1v71 | 7 | 0.359, 0.362 | 0.107, 0.108 | 12.0, 2.8 |
| ss_m40C_1v71 | 0 | 0.094, 0.177 | 0.094, 0.177 | 76.9, 16.5 |
| ss_m40C_1v71 | 1 | 0.198, 0.282 | 0.123, 0.176 | 45.2, 9.7 |
| ss_m40C_1v71 | 2 | 0.266, 0.371 | 0.124, 0.172 | 31.6, 6.8 |
| ss_m40C_1v71 | 3 | 0.358, 0.456 | 0.127, 0.162 | 22.6, 4.8 |
| ss_m40C_1v71 | 4 | 0.396, 0.508 | 0.122, 0.156 | 18.1, 3.9 |
| ss_m40C_1v71 | 5 | 0.444, 0.558 | 0.148, 0.185 | 18.1, 3.9 |
| ss_m40C_1v71 | 6 | 0.467, 0.591 | 0.127, 0.161 | 13.6, 2.9 |
| ss_m40C_1v71 | 7 | 0.505, 0.615 | 0.151, 0.184 | 13.6, 2.9 |
| ff_m40C_1v89 | 0 | 0.114, 0.138 | 0.114, 0.138 | 134.2, 32.4 |
| ff_m40C_1v89 | 1 | 0.157, 0.212 | 0.098, 0.134 | 79.0, 19.1 |
| ff_m40C_1v89 | 2 | 0.199, 0.278 | 0.093, 0.131 | 55.3, 13.4 |
| ff_m40C_1v89 | 3 | 0.262, 0.333 | 0.094, 0.120 | 39.5, 9.6 |
| ff_m40C_1v89 | 4 | 0.301, 0.382 | 0.093, 0.118 | 31.6, 7.7 |
| ff_m40C_1v89 | 5 | 0.312, 0.409 | 0.104, 0.138 | 31.6, 7.7 |
| ff_m40C_1v89 | 6 | 0.352, 0.433 | 0.096, 0.119 | 23.7, 5.7 |
| ff_m40C_1v89 | 7 | 0.346, 0.442 | 0.104, 0.133 | 23.7, 5.7 |

With the decoded pump, beta lies between 0.056 and 0.185 at every band, corner and end of the control range. The spread left inside a band comes from band 0 at ss 125 C and ss -40 C, whose gain changes most across the control range. Up and down currents differ by at most 2.8%, 3.3%, 4.5% and 2.4% over the control range at tt, ss 125 C, ss -40 C and ff -40 C, in every case in band 0 at vctrl_min.

Runs: slopes in `build/circuits/gain_CORNER.out` and, for bands 2 to 7 at ss -40 C and 5 to 7 at ff -40 C, `build/circuits2/gain_CORNER.out` (`BANDS="..." bash benches/blocks/gain.sh POINTS` with the line bench's points of the corner). Pump currents before in `build/circuits/blocks/pump_band_CORNER`, after in `build/circuits2/pump_band_CORNER` (`tools/sim CORNER benches/blocks/pump_band_tb.sp build/circuits2/pump_band_CORNER`).

The decoded pump was not adopted, because its static error in the upper bands passes 80 ps (`charge_pump-low-current-offset.md`). The design keeps the binary-weighted legs, and `loop_bandwidth` stays open with the figures of the model bench.
