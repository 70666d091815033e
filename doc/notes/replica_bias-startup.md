# replica_bias: slow start-up hidden by the end of the testbench window

The replica testbench stepped `vctrl` at 25 ns and timed start-up against the value of `vbn` at 24.9 ns, so a start-up that had not ended read just under 23.9 ns. With the step moved to 50 ns, the first start-up circuit took 24.1 ns at tt_25C_1v80, 30.5 ns at ss_125C_1v71, 37.3 ns at ss_m40C_1v71, 27.4 ns at ss_m40C_1v89 and 25.3 ns at ff_m40C_1v89_rchigh against the 23 ns bound, and 18.4 to 22.6 ns at the other three corners.

The waveforms at ss_m40C_1v89 and vctrl = 0.45 V (en at 1 ns) showed two slow parts. The PMOS half's tail bias `pbias` starts at vdd and is pulled down only by the 17 uA mirror leg into the gate of the 64 um tail, so it reached 1.10 V at 12 ns, and `vbn` was still under 0.1 V at 10 ns. The tail current, 16 times the bias, then charged the 4.7 pF of plates and tail gates at about 50 mV/ns, to 0.80 V at 26 ns, and `vbn` settled at 0.922 V near 30 ns. The start-up kick, a 0.42/1 um follower, added little. At ss_m40C_1v71 and vctrl = 0.85 V the input pair limited the slew to about 30 mV/ns, and the start node rose only after 8 ns, because enable's edge coupled it to -0.55 V through the gate of the 10 um long pull-up.

The start node now drives three devices. A 1/0.5 um NMOS pulls `pbias` down while the node is high, so the PMOS half drives several times its bias, an inverter turns on a 2/0.15 um PMOS from vdd onto the amplifier output, and a 50 fF MIM capacitor from `en` lifts the node to about 1.2 V at enable. The pull-up is a 0.42/2 um PMOS. Once `vbn` passes the sense device's threshold the node falls and all three let go. The sense device is unchanged, so in steady state the node sits under 15 mV and the kick and the boost are off. A pull-up made of a 0.85 Mohm xhigh_po resistor from the bias switch worked at the other corners but stalled the transient at ss_125C_1v71_rclow, so it was not kept.

The testbench now steps at 50 ns and ends at 80 ns. It also reads the overshoot in the direction of the step, because `vbn` falls when `vctrl` rises and the old figure was -100% at every corner. Start-up now takes 4.3 to 15.9 ns over the sign-off corners and crossings, the slowest case being ss_m40C_1v71 at vctrl = 0.85 V, where `vbn` overshoots its final 0.733 V by about 65 mV for 2 ns while the kick lets go. Step settling moved by under 0.05 ns and the replica error over the control range by under 0.1 mV. With `en` low the block draws 0.93 uA at ff_125C_1v71 against 0.71 uA before, and under 0.05 uA at the other corners.

Runs: `tools/sim CORNER benches/blocks/replica_tb.sp` at the four sign-off corners and four crossings, on the circuits of ddb3717 and, for the first circuit, on those of 8c8ed90 with the same testbench.
