# ref_buf: delay of 2 ns input edges

The reference buffer testbench (`benches/blocks/ref_buf_tb.sp`) gave 294 ps from the input's 50% point on a rising 2 ns edge at ss 125 C, against 150 ps, and missed at every sign-off corner and crossing (226 ps at tt, 287 ps at ss -40 C 1.71 V, 166 ps at ff -40 C). The input's passives play no part, since ss 125 C gives the same figures with high and low resistors.

Two causes add. At ss 125 C both thresholds sat above mid-rail, the rising one at 0.927 V against 0.855 V, which costs 105 ps on a 0.68 V/ns ramp. The larger part was the lag of the input inverter. At mid-rail its devices carry only about 0.1 mA, so `trip` was still at 1.54 V when the input crossed 0.855 V and reached the driver's threshold 210 ps later. Without the keeper the lag is still about 125 ps, so the hysteresis is not its cause.

The input inverter was made three times wider (24/0.35 um low-threshold PMOS, and 14/0.15 um NMOS rather than 12 um so that the hot corners' thresholds move towards mid-rail), and the keeper was scaled to 1.2/0.5 and 0.84/0.7 um. The hysteresis is now 18 to 50 mV. The delays with 2 ns edges are these.

| corner | rising, ps | falling, ps |
|---|---|---|
| tt_25C_1v80 | 143.1 | 133.9 |
| ss_125C_1v71 | 200.8 | 131.9 |
| ss_m40C_1v71 | 202.4 | 178.4 |
| ff_m40C_1v89 | 87.1 | 135.5 |
| ss_m40C_1v89 | 127.5 | 174.6 |
| ff_125C_1v71 | 148.5 | 99.9 |
| ss_125C_1v71_rclow | 201.0 | 131.9 |
| ff_m40C_1v89_rchigh | 87.1 | 135.7 |

With 100 ps edges the delay is 47 to 81 ps.

The slow corners still miss. With the wider inverter the delay at ss 125 C and ss -40 C 1.71 V is about 65 ps of two-stage delay (the figure with 100 ps edges) and 65 to 75 ps more from the slow ramp, before any offset of the threshold. A wider inverter helps only as the square root of its current, because its own drains load `trip`. The threshold also follows the supply at about a third of its change, since the NMOS must be twice as strong as the low-threshold PMOS to centre it at 1.71 V, so at 1.89 V it sits about 20 mV below mid-rail. Moving it down at 1.71 V therefore costs the 1.89 V corners. A version with a 17 um NMOS and a keeper of 0.42/0.35 and 0.42/0.7 um (10 to 32 mV of hysteresis) had a worst delay of 175 ps but missed at six of the eight corners, so it was not kept. A four-inverter chain was slower, because the keeper's long gates load whichever small node drives them, and a regular PMOS beside the low-threshold one raised the hot thresholds. A self-biased differential receiver against a resistor-divided mid-rail held its thresholds within 15 mV of mid-rail at 125 C but, at the currents tried, took 120 to 290 ps even with 100 ps edges, and a low-threshold NMOS pair with a mirror load, drawing 124 uA at tt, took 100 to 330 ps. A receiver of that kind with enough current, or a front end whose threshold follows the supply, is the next step.

The buffer's delay is common to the launcher and the share generator, and the detector compares two line taps behind the launcher, so a change of this delay moves the reference edge of the whole core and no timing inside the loop.
