# ref_buf: slow input edges

The first cut was a six-transistor Schmitt trigger (stacked input pairs with feedback devices) followed by one output inverter. In the ref_buf testbench at tt_25C_1v80, with a 2 ns (10-90%) edge through 50 ohm, it took 544 ps on the rising edge and 740 ps on the falling edge from the 50% point of the input, and its hysteresis was 364 mV (561 mV at ss_m40C_1v71). The stacked pull-down and pull-up only reach full drive well past the threshold, so the output node moved slowly while the feedback device fought it.

The stack was replaced by a single input inverter with a weak long-channel keeper fed back from the output, which gives about 50 mV of hysteresis. With a regular PMOS input the cold slow corner moved the falling threshold to 0.68 V and the hysteresis to 152 mV, because the PMOS barely conducts at 1.71 V and -40 C. A low-threshold PMOS input brought the thresholds back either side of vdd/2 (46 to 80 mV of hysteresis over the sign-off corners).

With 100 ps edges the delay is 57 to 95 ps. With 2 ns edges it is still 154 to 294 ps from the input's 50% point, because the input spends part of the hysteresis window and the gain-limited transition of the first stage on the slow ramp. This misses the 150 ps budget and is open.
