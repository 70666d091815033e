# vc_window: no 400 MHz lock inside the window at ff -40 C

The model bench's fit at ff_m40C_1v89 (`make fits`, `model/fits/ff_m40C_1v89.fit`) gives no lock at 400 MHz from a preset band and no cold start at 400 MHz: `yanvel-model figures` reports "no lock within 200 us" for both. In the logic bench on the same fit, `cold_400` ends in calibration failure, and the 35 MHz reference of the `reach` case does not lock either.

The line itself reaches 400 MHz at ff -40 C. The line bench gives 305.8 MHz at the top of the stated control range (0.925 V) in band 7. The model needs band 7 at about 0.83 V for a 40 MHz reference, but `high` from `vc_window` trips at about 0.735 V at this corner, so the band search reaches band 7, sees `high` and reports a calibration failure as designed. The usable range at ff is therefore the window's, not the control range's, and `range_low` on the line bench does not see it.

Either the slowest band had to be slower at ff (more band load), or the window's high threshold had to track the corner's control range. A share of vdd cannot track it: the top of the range is 0.70 V at ss -40 C and 0.925 V at ff -40 C, where vdd differs by only 10%. The top is where the load's current has fallen to a quarter of its value at the fast end, so it follows the load device's own threshold and mobility.

The high tap is now the gate of a diode-connected copy of the load device (pfet_01v8_lvt, l=0.5 um, half the load's width) fed from a 29 kohm poly resistor, about 22 uA at tt. The block bench (`build/vcw/CORNER`, with the slow ramp of doc/notes/vc_window-bench-ramp.md) reads the high threshold at 0.792 V at tt_25C_1v80, 0.737 V at ss_125C_1v71, 0.655 V at ss_m40C_1v71 and 0.867 V at ff_m40C_1v89, each within 1.7 mV of its tap and 45 to 163 mV under the top of the range. At ff -40 C the 40 MHz lock point of band 7 (about 0.83 V) now lies inside the window. A 35 MHz reference still needs about 0.88 V there, above the threshold. The low tap, a quarter of vdd, is unchanged. The diode branch adds about 40 uW at tt (22 uA from 1.8 V), and the block bench reads 67 uW for the whole window.

Without the resistor and capacitor that copy the sense filter onto the high tap, the thresholds at ss -40 C and ff -40 C moved by under 2.5 mV, so the tap keeps only its decoupling capacitor.

With the fits remade by `make fits` on this circuit, whose records moved only in `window` (high trip 0.866 V at ff -40 C, 0.791, 0.737 and 0.654 V at tt, ss 125 C and ss -40 C), `yanvel-model figures` at ff -40 C gives a lock at 400 MHz in 3.02 us and a cold start in 18.2 us, and the logic bench's failures fell from 5 to 1, the 35 MHz reach case at ff -40 C.
