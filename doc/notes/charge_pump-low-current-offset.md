# charge_pump: static error of the decoded pump in the upper bands

With the pump current decoded from the band (`charge_pump-band-decode.md`, netlist in `build/circuits2/charge_pump.decoded.spice`), bands 4 to 7 run on 3 or 4 units, 2.8 to 31.6 uA over the control range and the corners. The sign-off deck of the detector, pump and sampled filter (`benches/pfdcp.sh`) holds the pump in band 0, where it gives 26.7, 44.3, 28.0 and 21.4 ps at tt, ss 125 C, ss -40 C and ff -40 C. The same deck with the band bits of another band gives the following worst error over vctrl_min, mid-range and vctrl_max.

| corner | band | pump current, uA (min, mid, max of vctrl) | static error, ps (min, mid, max of vctrl) |
|---|---|---|---|
| tt_25C_1v80 | 0 | 86.7, 44.0, 19.0 | 4.6, 26.7, 4.7 |
| tt_25C_1v80 | 2 | 35.7, 18.2, 7.9 | 48.7, 39.4, 38.2 |
| tt_25C_1v80 | 7 | 15.3, 7.8, 3.4 | 83.4, 88.2, 100.1 |
| ss_m40C_1v71 | 1 | 44.0, 22.0, 8.8 | 18.4, 33.0, 39.2 |
| ss_m40C_1v71 | 7 | 13.2, 6.6, 2.7 | 41.4, 79.2, 111.5 |
| ff_m40C_1v89 | 4 | 29.1, 15.2, 6.7 | 59.6, 67.8, 92.6 |

The net charge a coincident cycle leaves on `vs` is 0.1 to 1.3 fC at tt in band 0 and in band 7 alike, so it does not scale with the pump current and comes from the steering switches and the filter rather than from the legs. Divided by a current a fifth of band 0's, it exceeds the 80 ps of the lock rows in band 7 at tt and ss -40 C and in band 4, the 800 MHz preset band, at ff -40 C. In the preset bands at tt (2) and ss -40 C (1) it stays under 49 ps.

The binary-weighted pump gives 26.9 ps in band 4 at ff -40 C and 30.1 ps in band 7 at tt in the same deck (`build/circuits2/pfdcp_before_bandB_CORNER`), so the binary-weighted pump stays in the design until the offset is dealt with. The loop was not run with the decoded pump. Two fixes keep the decoded beta: the pump units and `Cs + Cp` raised together by about 2.5 in the upper bands, or the offset charge cut to about 0.3 fC at the switches. Runs: `build/circuits2/pfdcp_bandB_CORNER`, made by the sign-off deck with the band bits of band B on the pump (`build/circuits2/pfdcp_band.sh CORNER B`, cells from `build/circuits2/pfdcp_CORNER`).
