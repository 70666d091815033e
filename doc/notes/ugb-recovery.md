# ugb: slow recovery of idle after a long one-sided pulse

The buffer can source or sink only about its 20 uA tail, while a leg carries up to 87 uA at 0.425 V at tt with every leg on. In the pfdcp bench the arming cycle leaves the sink leg on idle for 10 ns, which pulls idle from 0.425 V down to 0.1 V. The buffer then recovers at about 8 uA into the 1 pF idle capacitor, and idle is still 36 mV below vs at the compare 25 ns later (pfdcp_static testbench, tt, with the line load on vbn).

The offset gives two charges on vs of similar size and opposite sign. Both leg nodes are recharged from vs when the pulse steers them there, which takes 2.85 fC from vs. The recovering buffer returns 2.7 fC through the gate capacitance of its input pairs (about 1 pF of gate on vs). The net static error at 0.425 V is therefore only -2 ps in this bench, but neither term is small, and in a locked loop the same offset follows any long acquisition pulse. A class-AB output that can carry the full leg current would hold idle within the 5 mV that the architecture asks of the buffer. That change has not been made.
