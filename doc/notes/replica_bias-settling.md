# Replica loop settling

The first amplifier (35 uA a half, 1 um long mirrors, the line tails driven directly) rang at about 430 MHz after a 50 mV vctrl step. At tt_25C_1v80 vbn took 3.8 ns to settle to 2% at vctrl = 0.85 V and 5.7 ns at 0.45 V. Doubling the amplifier current with doubled devices was no better (5.1 ns at 0.85 V). Shorter mirrors and smaller input devices damped the loop, but the static replica error rose to 13 mV at 0.8 V and 32 mV at 0.4 V. The version kept has 70 uA halves with the original device sizes and a 350 ohm poly resistor between the amplifier output and the line tails. The resistor puts a zero in the loop with the line's gate capacitance, and the loop itself drives only the replica tail. It settles in 2.6 to 2.7 ns at 0.65 and 0.85 V. At 0.45 V it still takes 3.6 to 4.0 ns, because only the PMOS half of the amplifier works there and the replica tail is close to triode.
