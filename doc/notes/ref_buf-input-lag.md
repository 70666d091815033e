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

## Gain of the input stage

On a 2 ns edge at ss 125 C the input inverter's output falls at most 8.0 to 8.7 V/ns, which is 11.7 to 12.7 times the input slope of 0.68 V/ns. This holds for the 24/14 um inverter of the previous version, for the 48/17.6 um inverter now used, and for a lightly loaded 24/14 um inverter ahead of a second one. The first stage is therefore gain-limited on the slow ramp, whatever its width and load. Its output still stands at 1.30 to 1.43 V when the input passes mid-rail and reaches mid-rail 95 to 120 ps later. These figures come from the ref_buf testbench rerun for 45 ns at ss_125C_1v71 with the inner node written out.

More gain ahead of the keeper does not recover this time. In a four-inverter chain with the keeper on the first node the first node moves no faster than `trip` did, the second inverter needs that node well past mid-rail, and the two extra inverters add about 100 ps at ss 125 C (173 ps with 100 ps edges against 71 ps). A split-threshold front end, which takes each edge from the inverter that switches first in that direction, gives negative hysteresis on a slow ramp and was not built.

## Stacked keeper

With 2 ns edges the delay is the two-stage delay, the gain-limited lag, half the hysteresis over the input slope and the offset of the threshold centre from mid-rail. The circuit now narrows the hysteresis and splits the offset between the hot and the cold corners. Each keeper device is in series with a device gated by the input, so the keeper current follows that of the input pair and the hysteresis is 16 to 23 mV over the corners instead of 18 to 50 mV. The input NMOS is a low-threshold device, which shortens the lag at -40 C and keeps the threshold closer to mid-rail at 1.89 V than a regular NMOS does. The input pair is 48/0.35 um (PMOS) and 17.6/0.15 um (NMOS), the keeper 3.4/0.35 um and 1.08/0.15 um per device, and the driver 12/6 um. The figures below come from design runs of tools/sim with the ref_buf testbench at each corner on commit 9bbc816.

| corner | rising, ps | falling, ps | 100 ps edges, ps | hysteresis, mV | edges |
|---|---|---|---|---|---|
| tt_25C_1v80 | 92.4 | 136.1 | 50.3 to 53.0 | 18.7 | 6 |
| ss_125C_1v71 | 164.4 | 113.7 | 65.6 to 67.1 | 20.5 | 6 |
| ss_m40C_1v71 | 123.4 | 156.3 | 58.6 to 62.1 | 23.0 | 6 |
| ff_m40C_1v89 | 42.6 | 141.4 | 39.7 to 41.8 | 16.2 | 6 |
| ss_m40C_1v89 | 71.9 | 164.4 | 50.7 to 52.1 | 19.9 | 6 |
| ff_125C_1v71 | 109.9 | 107.3 | 52.8 to 54.2 | 15.9 | 6 |
| ss_125C_1v71_rclow | 164.5 | 113.7 | 65.6 to 67.0 | 20.5 | 6 |
| ff_m40C_1v89_rchigh | 42.6 | 141.7 | 39.7 to 41.9 | 16.2 | 6 |

The 150 ps budget is still missed at four of the eight corners, by up to 14.5 ps. The mean of the rising and falling delays is at most 139.9 ps (ss -40 C 1.71 V), so the budget would be met if the threshold centre sat at mid-rail. It does not. The centre is 17 mV above mid-rail at ss 125 C 1.71 V, 11 mV below it at ss -40 C 1.71 V and 35 mV below it at ss -40 C 1.89 V, and every 10 mV of offset costs about 15 ps on one edge. A regular input NMOS narrowed the spread over temperature to 5 to 10 mV, but it widened the spread over supply to about 30 mV and lengthened the lag at -40 C. No mix of regular and low-threshold devices, channel length or source degeneration in the attempts below narrowed both. A threshold taken from a reference that follows the supply remains the way to the budget.

Without any keeper the same input pair and driver give at most 153.7 ps (falling, ss -40 C 1.89 V), and the testbench still reads 5 to 17 mV between its thresholds on the 100 ns triangle. That spread is the lag of `trip` on the triangle and not hysteresis. The inverter pair alone is therefore over the budget at that corner, and each keeper tried adds 3 to 11 ps to the worst delay. A keeper that raised the rising threshold only in the cold and lowered the falling one only in the heat would spend its hysteresis on the edge that has room. None of the keepers tried (plain and stacked, regular and low-threshold) moved its share by more than a few millivolts over temperature.

## Attempts

The attempts are listed in the order they were made. Each was a design run of tools/sim with the ref_buf testbench on a variant of the netlist, starting from commit ac7481c, at the corners named in the last column. Sizes are W/L in um, the input PMOS is always low-threshold with L = 0.35 um, the driver is 8/4 um unless stated, and "old keeper" is the 1.2/0.5 and 0.84/0.7 um keeper from the output.

| attempt | sizes | worst delay with 2 ns edges | corners run |
|---|---|---|---|
| four inverters, keeper on the first node from the second | 8 and 4.68 input, 2 and 1.17 second (low-threshold PMOS), keeper 0.6/0.5 and 0.42/0.7, 2 and 1 third | 381.7 ps rising at ss_125C_1v71_rclow, 235 ps with 100 ps edges | all eight |
| the same with the old input pair | 24 and 14 input, 4 and 2.34 second, 4 and 2 third | 287.1 ps rising at ss_125C_1v71_rclow, 173 ps with 100 ps edges | all eight |
| longer input NMOS, old keeper | 24 and 28/0.3 | 233.5 ps falling at ss_m40C_1v71 | tt, both ss 1.71 V, ss_m40C_1v89 |
| longer input pair, old keeper | 48/0.7 and 28/0.3 | 383.6 ps falling at ss_m40C_1v71 | as above |
| low-threshold input NMOS, old keeper | 24 and 10 | 220.7 ps falling at ss_m40C_1v89 | as above |
| low-threshold input NMOS, old keeper | 24 and 6 | 269.5 ps rising at ss_125C_1v71_rclow | all eight |
| low-threshold input NMOS, old keeper | 24 and 7.5 | 217.1 ps rising at ss_125C_1v71_rclow | all eight |
| the same, driver 6/3 | 24 and 7.5 | 220.5 ps rising at ss_125C_1v71 | both ss 1.71 V |
| input pair and keeper 1.5 times wider | 36 and 11.2, keeper 1.8/0.5 and 1.26/0.7 | 211.7 ps rising at ss_125C_1v71 | both ss 1.71 V |
| smaller input pair and keeper, driver 6/3 | 16 and 5, keeper 0.8/0.5 and 0.56/0.7 | 231.3 ps rising at ss_125C_1v71 | both ss 1.71 V |
| stacked keeper, low-threshold keeper devices | 36 and 11.2, keeper 2/0.35 and 0.62/0.15 | 204.1 ps rising at ss_125C_1v71_rclow, 14.4 mV at ff_125C_1v71 | all eight |
| stacked keeper, input NMOS split low-threshold and regular | 36, 6 and 8, keeper 2.2/0.35 and 0.7/0.15 | 215.7 ps rising at ss_125C_1v71 | tt, ss_125C_1v71, ss_m40C_1v71, ss_m40C_1v89, ff_125C_1v71 |
| stacked keeper, regular input and keeper NMOS | 36 and 21, keeper 2.2/0.35 and 0.9/0.15 | 191.8 ps rising at ss_125C_1v71, 11.0 mV at ff_125C_1v71 | tt, ss_125C_1v71, ss_m40C_1v71, ss_m40C_1v89, ff_125C_1v71 |
| stacked keeper, wider input pair | 48 and 15, keeper 2.9/0.35 and 0.9/0.15 | 198.3 ps rising at ss_125C_1v71 | both ss 1.71 V, ff_125C_1v71 |
| stacked keeper, wider input pair | 72 and 22.4, keeper 4.4/0.35 and 1.35/0.15 | 196.2 ps rising at ss_125C_1v71 | as above |
| stacked keeper, stronger input NMOS | 48 and 17.3, keeper 2.9/0.35 and 0.9/0.15 | 169.6 ps rising at ss_125C_1v71_rclow, 13.9 mV at ff_125C_1v71 | all eight |
| as above with the input NMOS split low-threshold and regular | 48, 10 and 8 | 202.2 ps rising at ss_125C_1v71_rclow | all eight |
| longer input PMOS | 68/0.5 and 17.3, keeper 4.1/0.5 and 0.9/0.15 | 228.2 ps falling at ss_m40C_1v71 | tt, both ss 1.71 V, ss_m40C_1v89 |
| longer input NMOS | 48 and 29/0.25, keeper 2.9/0.35 and 1.5/0.25 | 207.8 ps falling at ss_m40C_1v89 | as above |
| poly resistors in both input sources | 48 and 17.3, res_generic_po 1/6 | 381.9 ps rising at ss_125C_1v71 | as above |
| the same with shorter resistors | res_generic_po 1/1.5 | 239.7 ps rising at ss_125C_1v71 | as above |
| stacked keeper, regular input and keeper NMOS, wider pair | 48 and 30, keeper 2.9/0.35 and 1.2/0.15 | 179.5 ps rising at ss_m40C_1v71, 10.8 mV at ff_125C_1v71 and ff_m40C_1v89 | all eight |
| weaker input NMOS, stronger keeper | 48 and 16.8, keeper 3.3/0.35 and 1.05/0.15 | 178.9 ps rising at ss_125C_1v71_rclow | all eight |
| the same scaled up | 64 and 22.4, keeper 4.4/0.35 and 1.4/0.15 | 178.5 ps rising at ss_125C_1v71_rclow | all eight |
| regular PMOS beside the low-threshold one | 40 and 8/0.15, 17.8, keeper 3.3/0.35 and 1.05/0.15 | 186.9 ps falling at ss_m40C_1v89 | tt, both ss 1.71 V, ss_m40C_1v89 |
| stacked keeper, balanced input pair | 48 and 17.8, keeper 3.3/0.35 and 1.05/0.15 | 167.2 ps rising at ss_125C_1v71_rclow | all eight |
| the same, driver 12/6 | as above | 164.4 ps falling at ss_m40C_1v89 | ss_125C_1v71, ss_m40C_1v71, ss_m40C_1v89 |
| the same, driver 6/3, 10/4, 16/8 and 20/10 | as above | 174.8, 169.3, 165.7 (13.5 mV at ff_125C_1v71) and 168.7 ps | ss_125C_1v71, ss_m40C_1v71, ss_m40C_1v89, and ff_125C_1v71 for the two widest |
| driver 12/6, stronger keeper | 48 and 17.6, keeper 3.6/0.35 and 1.15/0.15 | 165.0 ps rising at ss_125C_1v71_rclow | all eight |
| driver 12/6, kept | 48 and 17.6, keeper 3.4/0.35 and 1.08/0.15 | 164.5 ps rising at ss_125C_1v71_rclow | all eight |
| plain regular pull-up keeper, stacked pull-down keeper with a regular input-gated NMOS | 48 and 17.6, driver 12/6, keeper 2.4/0.5 and 1.08/0.15 | 161.9 ps falling at ss_m40C_1v89, 9.7 mV at ff_m40C_1v89 | all eight |
| no keeper | 48 and 17.6, driver 12/6 | 153.7 ps falling at ss_m40C_1v89, 5.2 to 16.8 mV read by the testbench | all eight |
| stacked pull-up keeper alone | as above, keeper 3.4/0.35 | 162.6 ps rising at ss_125C_1v71_rclow, from 9.8 mV | all eight |
| stacked pull-down keeper alone | as above, keeper 1.08/0.15 | 160.8 ps falling at ss_m40C_1v89, from 9.7 mV | all eight |
| plain regular pull-up keeper alone | as above, keeper 2.4/0.5 | 159.5 ps rising at ss_125C_1v71_rclow, from 7.6 mV | all eight |
| stacked pull-down keeper alone, regular input-gated NMOS | as above, keeper 1.08/0.15 | 158.7 ps falling at ss_m40C_1v89, from 6.7 mV | all eight |
| plain low-threshold pull-up keeper alone | as above, keeper 1.2/1.0 | 156.5 ps falling at ss_m40C_1v89, from 8.0 mV | tt, ss_125C_1v71, ss_m40C_1v71, ff_m40C_1v89, ss_m40C_1v89, ff_125C_1v71 |
| stacked pull-down keeper alone, regular input-gated NMOS, wider | as above, keeper 2.2/0.15 | 164.8 ps falling at ss_m40C_1v89, from 9.2 mV | tt, ss_125C_1v71, ss_m40C_1v71, ff_m40C_1v89, ss_m40C_1v89, ff_125C_1v71 |
