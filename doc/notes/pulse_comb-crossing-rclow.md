# Output path at ss 125 C with low passives

The output path testbench (`benches/blocks/outpath_tb.sp`) gives no output clock at ss_125C_1v71_rclow, the crossing of slow devices at 125 C and 1.71 V with low resistor and capacitor values. The converters and edge detectors still switch, with edge pulses of 150 to 174 ps against 235 to 262 ps at the other crossings. After the first two reference periods the set pulses (`s0`, `s1`) peak at 1.28 V and the reset pulses at 1.49 V, and the combiner's latch node `x` only falls to 0.88 V. `comb` stays below 0.36 V and `clk_out` stays at 0 V, so the testbench's edge and duty measurements find nothing.

The set side reaches `x` through an always-on pass gate into a 1.7 um pull-down, and a pulse that is both narrower and lower at this crossing no longer pulls `x` past the keeper's trip point. The reset side's pull-ups are off during a set pulse, and the next reset pulse comes 625 ps later, so the two sides never fight. The edge detector's pulse is timed by its poly resistors, which are at their low end here.

The fault was in the edge detector, whose delayed copy fell before its slow stack had pulled the pulse up to full height. The detector now times its pulse with devices, and the clock runs at this crossing with a duty cycle of 50.3 % (design run through `tools/sim` on commit 4ed7058, the note "Edge detector width from the devices").
