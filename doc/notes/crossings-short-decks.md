# Crossings bench: start-up window and an unsettled detector slice

The replica testbench (`benches/blocks/replica_tb.sp`) times start-up against the value of `vbn` at 24.9 ns, where its first window closes. A start-up that has not ended by then is measured against a level that is still moving, and reads just under the window's end. It read 23.5 ns at ss_m40C_1v89 and ff_m40C_1v89_rchigh. The crossings bench's start-up deck (`benches/crossings/startup.sp`) measures against the operating point with the replica enabled, runs 45 ns and prints no figure unless `vbn` stays within the 20 mV through the last 5 ns. On the circuits of this branch it reads 27.4 ns at ss_m40C_1v89 (at 0.45 V, 26.4 and 25.4 ns at 0.65 and 0.85 V) and 25.3 ns at ff_m40C_1v89_rchigh, so the start-up is longer than the block testbench showed. Where the start-up ends inside the window, the two agree: at ff_125C_1v71 the deck reads 20.62, 18.76 and 17.02 ns against 20.43, 18.76 and 17.02 ns from the replica testbench.

The first short deck for the detector and pump measured the second aligned compare, one reference cycle earlier than the block testbench, to save a cycle. At ss_125C_1v71_rclow it gave +61.1 ps at a held 1.2 V where the block testbench gives -51.1 ps from its third aligned compare, because the slice has not settled after two compares. The short deck (`benches/crossings/pfdcp.sp`) keeps the six cycles of the block testbench and measures the same compare. It saves its time with two slices in place of three, a 10 ps step and KLU instead.
