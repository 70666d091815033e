# vc_window: block bench read the high threshold on a fast ramp

The block testbench `benches/blocks/vc_window_tb.sp` ramped `vctrl` slowly (0.4 mV/ns) only from 0.35 to 0.55 V and from 1.0 to 1.2 V, and crossed 0.55 to 1.0 V in 50 ns each way. The high threshold of every corner lies in that fast part, where the comparators' 50 ns sense filter lags `vctrl` by far more than the threshold's own spread, so the mean of the two trips did not cancel the lag. The bench read 0.75 to 0.79 V for the high threshold whatever the tap: 0.778 V against a 0.792 V tap at tt_25C_1v80 and 0.751 V against 0.656 V at ss_m40C_1v71 with the diode tap below. The crossing table's high thresholds (0.753 to 0.769 V) came from the same ramp.

The ramp now runs at 0.4 mV/ns from 0.35 V to 1.1 V and back. With it the high threshold lies within 1.7 mV of its tap at all four sign-off corners, and the low threshold within 0.2 mV, as before. The model's fit was not affected, because its window deck ramps each comparator slowly across its own tap. Runs: `tools/sim CORNER benches/blocks/vc_window_tb.sp build/vcw/CORNER`.
