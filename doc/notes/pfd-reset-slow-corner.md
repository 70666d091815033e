# pfd: reset pulse over 200 ps at ss 125 C

The detector and pump testbench (`benches/blocks/pfdcp_tb.sp`) gave reset pulses of 217.6 ps on `up` and `dn` at ss_125C_1v71_rclow, against 100 to 200 ps. The detector holds no resistor or kit capacitor, and the same testbench gives 217.6 ps at ss_125C_1v71 as well, so the pulse misses at the sign-off corner too. It is 134.6 ps at ff -40 C 1.89 V with either passives.

The pulse is the time from `ui` rising to `ui` falling, three stages: the NAND of `ui` and `di` pulls `both` low (74 ps at ss 125 C), the 1.26 um PMOS on `both` pulls the flop's `yu` high (82 ps, the slowest), and `ui` falls (69 ps). The path through `res` and `xu` reaches `yu` later and does not set the width.

The PMOS that pulls `yu` (and `yd`) high from `both` was widened from 1.26 to 2.1 um. The pulse is now 184.8 ps at ss 125 C, 166.0 ps at ss -40 C 1.71 V, 141.0 ps at tt, 108.4 ps at ff -40 C 1.89 V and 138.1 to 145.1 ps at the other crossings, up and down within 0.4 ps. Its spread is that of the gate delays, as is the settling of the pump switches that the pulse must cover, so the pulse is kept a chain of gates. The wider device adds about 4 ps from `a` to `ui`. Wider still (2.52 um) gave 102.8 ps at ff -40 C, too close to the lower bound.

The static error of the same testbench was -51.1 ps at ss_125C_1v71_rclow before the change on the present blocks (the -86.9 ps in the results of Crossings came from the blocks of an earlier release), and is 40.9 ps after it. The error at 0.4 V is about 40 ps at both ss 125 C passive sets, well beyond the pump mismatch times the pulse (about 4 ps), and the charge that sets it is split between the pump's pulse and the share. The error at 0.8 V and 1.2 V moves by about -40 ps from high to low passives, and most of that charge arrives in the pump's pulse window, which points at the pump's idle reservoir (a MIM capacitor). These remainders are not traced yet.
