# Band load size

The first band load had 8 fF units and no base capacitor. The line bench gave a slowest band of only 0.56 ns at the maximum-delay end at ff_m40C_1v89 (1.4 ns needed) and a fastest band of 0.165 ns at ss_125C_1v71, far faster than the 0.39 ns needed. The binary units were raised to 26 fF (3.6 um square MIM) with 2 um switches, and an always-on 15 fF MIM was added to each band load. The fastest band at ss_125C_1v71 is now 0.337 ns and the slowest at ff_m40C_1v89 is 1.59 ns.
