# ugb: input range, gain and settling

The first buffer was a pair of five-transistor amplifiers (NMOS and PMOS input) with outputs tied, 5 uA tails and 1 um devices. In the ugb testbench it failed above 1.1 V at ss -40 C 1.71 V, because the standard-threshold PMOS mirror dropped so much that the NMOS pair left saturation. Its loop gain was about 60, which gave 10 mV of offset at 0.3 V and -5 mV at 1.2 V.

Low-threshold mirrors fixed the range, and 2 um pairs raised the gain, but with 4 um mirrors and 5 uA tails the pfdcp bench at tt showed idle recovering over 20 ns and ringing after the long arming pulse, since the mirror poles were below the unity-gain frequency. The tails were raised to 20 uA, the mirrors cut to 2 um, and the idle capacitance raised to 1 pF. The offset is now within 5 mV from 0.4 to 1.2 V at every corner in the ugb testbench, but reaches 5.7 mV at 0.3 V at ss 125 C and -6.8 mV at 1.3 V at ss -40 C. With the pump attached it is -5.8 mV at 1.2 V at tt and -8.1 mV at ss -40 C. More gain needs a folded cascode or a second stage.
