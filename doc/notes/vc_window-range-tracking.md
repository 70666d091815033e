# vc_window: thresholds that follow both ends of the control range

The low threshold was a quarter of vdd from a poly divider, and the high threshold the gate of a diode-connected copy of the line's load fed by a 29 kohm poly resistor. Neither followed the low end of the range, which moves from 0.300 V at ss_m40C_1v71 to 0.525 V at ff_125C_1v71 while vdd changes by 10%, so the low threshold lay below the range at ff_125C_1v71 (0.427 V against 0.525 V) and ff_m40C_1v89_rchigh (0.472 V against 0.475 V), and 127 mV inside it at ss_m40C_1v71. The high tap's current was set by its resistor, so it fell from 20 mV under the top at ff_m40C_1v89_rchigh to 238 mV under at ff_125C_1v71, and at ff_m40C_1v89 it lay at 0.867 V, 58 mV under the top, where a 35 MHz reference needs about 0.88 V in band 7.

The low end is where the replica amplifier can no longer hold the replica's low level within 10 mV of `vctrl`. A static sweep of the replica and two stages (5 mV steps) shows that error rising smoothly as the pair and tail leave saturation, with `vbn` at 0.85 to 0.97 V, not a hard limit. A copy of a stage's low side (both loads with their gates on their drain, the pair device fully on, the tail) settles at a floor node, and with its tail gate a PMOS follower's step above the floor, as the amplifier's output stands above `vctrl`, the floor's distance to the low end stays within about 80 mV over the eight corners. With the tail gate an NMOS diode's step above the floor, that distance spread over 110 mV. The top is where the stage current has fallen to a quarter of its value at the low end, so a load copy run at a fixed fraction of the floor current follows it.

The reference is a min-width copy of the stage's low side (loads 0.42 um, pair 0.63 um, tail 2.52 um), and the reference draws about 115 uA at tt. A load-copy PMOS mirrors half its current into a 4/1 um lvt NMOS diode, whose copies sink a load-copy diode at 0.88 of the floor's current density for the low tap and one at 0.3 of it for the high tap. The lvt diode keeps the mirror PMOS's drain near the floor voltage. With a standard-threshold diode the drain stood higher, and the high tap's distance to the top spread over 55 mV of the corners against 41 mV. Copies with every length doubled or tripled took half or a third of the current, but the spread of the high tap grew to 70 to 77 mV, so the high tap could not lie both under the top at ss_m40C_1v89 and above 0.88 V at ff_m40C_1v89.

The testbench's ramp now starts at 0.25 V and runs slowly from 0.3 V, because the low threshold at ss_m40C_1v71 (0.327 V) lay under its old slow part. In the testbench both thresholds lie within 3.6 mV of their taps. Over the sign-off corners and crossings the low threshold lies 27 to 72 mV above the low end and the high threshold 10 to 53 mV under the top, and 0.892 V at ff_m40C_1v89. The block draws 143 to 363 uW, against 67 uW for the divider and the resistor-fed diode (230 uW at tt).

Runs: `tools/sim CORNER benches/blocks/vc_window_tb.sp` at the four sign-off corners and four crossings on ddb3717, and static sweeps of the replica and two stages beside the candidate references. The earlier figures are those of Crossings (Results) and of the note "vc_window: no 400 MHz lock inside the window at ff -40 C".
