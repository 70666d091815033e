# loop_filter: static clamps cannot both hold the pump and stay quiet

The clamps on vs are source followers whose gates come from a diode-connected copy on a poly divider, so the knee follows threshold and temperature. Any such static clamp follows the subthreshold law below its knee, about 85 mV a decade at 25 C and 110 mV at 125 C. Holding the full 20 uA of the pump at 0.3 V would leave more than 1 uA flowing at 0.4 V, which is a static error of several hundred picoseconds.

The knees were therefore set for leakage. In the loop_filter testbench at tt the low clamp passes 37 nA at 0.3 V and 480 nA at 0.2 V, and leaks 1.4 nA at 0.4 V. At ss 125 C it leaks 2.5 nA at 0.4 V and 2.2 nA at 1.2 V, under 2 ps of static error. The high clamp passes only 0.9 nA at 1.3 V at tt, so its knee sits near 1.45 V. The clamps hold vs against leakage and coupling but not against a pump that runs on in one direction. Keeping vs inside 0.3 to 1.3 V under full pump current needs an active clamp (a comparator that gates a strong device) or pump legs that lose compliance at the ends. vctrl has no clamp of its own because it only takes charge from vs through the share switch and from the preset levels, which lie inside the range.
