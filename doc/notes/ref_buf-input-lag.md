# ref_buf: delay of 2 ns input edges

The reference buffer testbench (`benches/blocks/ref_buf_tb.sp`) gave 294 ps from the input's 50% point on a rising 2 ns edge at ss 125 C, against 150 ps, and missed at every sign-off corner and crossing (226 ps at tt, 287 ps at ss -40 C 1.71 V, 166 ps at ff -40 C). The input's passives do not matter, since the figures at ss 125 C are the same with high and low resistors.

Two causes add. At ss 125 C both of the rising thresholds sat above mid-rail, 0.927 V against 0.855 V, which costs 105 ps on a 0.68 V/ns ramp. The larger part was the lag of the input inverter. At mid-rail its devices carry only about 0.1 mA, so `trip` was still at 1.54 V when the input crossed 0.855 V and reached the driver's threshold 210 ps later. Without the keeper the lag is still about 125 ps, so the hysteresis is not its cause.

The input inverter was made three times wider (24/0.35 um low-threshold PMOS, and 14/0.15 um NMOS rather than 12 um so that the hot corners' thresholds move towards mid-rail), and the keeper was scaled to 1.2/0.5 and 0.84/0.7 um. The hysteresis is now 18 to 50 mV. The delays, rising and falling, are 143/134 ps at tt, 201/132 ps at ss 125 C, 202/178 ps at ss -40 C 1.71 V and 87/136 ps at ff -40 C. At the crossings they are 128/175 ps at ss -40 C 1.89 V, 149/100 ps at ff 125 C, 201/132 ps at ss 125 C with low passives and 87/136 ps at ff -40 C with high passives. With 100 ps edges the delay is 47 to 81 ps.

The slow corners still miss. Wider inverters help only as the square root of their current, because their own drains load `trip`, and a four-inverter chain was slower, because the keeper's long gates load whichever small node drives them. A self-biased differential receiver against a resistor-divided mid-rail, tried with regular devices, kept its thresholds within 15 mV of mid-rail at 125 C but was slower than the inverter at every corner, and over 600 ps at ss -40 C 1.71 V, where its tails have no headroom. A front end whose detection ends the lag, such as an early trip on each direction into a latch, is the next step.

The buffer's delay is common to the launcher and the share generator, and the detector compares two line taps behind the launcher, so a change of this delay moves the reference edge of the whole core and no timing inside the loop.
