# Pulse combiner duty cycle

The first combiner was a latch with the set devices pulling `qb` down and the reset devices pulling `q` down, with `out` taken from `qb` through an inverter. Its latch pull-ups were 0.42 um devices at 0.3 um length so that one set device would win the fight. In the output path testbench at tt and 800 MHz the output duty cycle was 84 %, because `out` fell only after the weak pull-up had restored `qb`. With 0.84 um and 1.26 um minimum-length pull-ups and 3 um set and reset devices it was still 57 to 63 %.

Set and reset pulses have the same polarity but move `out` in opposite directions, so one path needs one more inversion than the other. The combiner now drives a single node `x` from both trees. Each reset pulse passes an inverter into a PMOS pull-up of `x`, and each set pulse passes an always-on pass gate into an NMOS pull-down. The pass gate matches the inverter's delay, and a weak keeper only holds `x` between pulses. The duty cycle is now 48.4 to 49.9 % over the four sign-off corners at both ends of the output range.
