# pfd: reset pulse over 200 ps at ss 125 C

The detector and pump testbench (`benches/blocks/pfdcp_tb.sp`) gave reset pulses of 217.6 ps on `up` and `dn` at ss_125C_1v71_rclow, against 100 to 200 ps. The detector holds no resistor or kit capacitor, and the testbench gives the same 217.6 ps at ss_125C_1v71, so the pulse missed at the sign-off corner as well. It was 206.0 ps at ss -40 C 1.71 V, 168.8 ps at tt and 134.6 ps at ff -40 C 1.89 V.

The pulse is the time from `ui` rising to `ui` falling, three stages: the NAND of `ui` and `di` pulls `both` low (74 ps at ss 125 C), the 1.26 um PMOS on `both` pulls the flop's `yu` high (82 ps, the slowest), and `ui` falls (69 ps). The path through `res` and `xu` reaches `yu` later and does not set the width.

The PMOS that pulls `yu` (and `yd`) high from `both` was widened from 1.26 to 2.1 um. Up and down now match within 0.4 ps.

| corner | reset pulse, ps | static error, ps (0.4, 0.8 and 1.2 V) |
|---|---|---|
| tt_25C_1v80 | 141.0 | 23.8, 10.9, -16.0 |
| ss_125C_1v71 | 184.8 | 39.9, 15.3, -9.4 |
| ss_m40C_1v71 | 166.0 | 11.5, -67.0, -40.6 |
| ff_m40C_1v89 | 108.4 | 39.4, 18.6, -22.5 |
| ss_m40C_1v89 | 138.1 | -0.1, 10.2, -28.2 |
| ff_125C_1v71 | 145.1 | 64.1, 15.3, -27.3 |
| ss_125C_1v71_rclow | 184.8 | 40.9, -26.5, -40.7 |
| ff_m40C_1v89_rchigh | 108.4 | 25.5, 26.4, -11.2 |

The pulse spreads as the gate delays do, as does the settling of the pump switches that it must cover, so it is kept a chain of gates. The wider device adds about 4 ps from `a` to `ui`. A 2.52 um device gave 102.8 ps at ff -40 C, too close to the lower bound, and 1.68 um gave 196.9 ps at ss 125 C.

The static error of the same testbench was -51.1 ps at ss_125C_1v71_rclow before the change on the present blocks (the -86.9 ps in the results of Crossings came from the blocks of an earlier release). The shorter pulse moves the error at 0.8 V by -16 to -41 ps at the slow corners, from -26.4 to -67.0 ps at ss -40 C 1.71 V. At that corner 0.8 V lies above the control range, and over the range (0.3, 0.5 and 0.7 V) the errors went from 28.4, 26.0 and 23.7 ps to 33.3, 29.3 and 9.8 ps. At ff 125 C and ff -40 C the worst error hardly moved (64.5 to 64.1 ps and 40.8 to 39.4 ps). The extra charge arrives within the pulse itself, so it comes from the pump legs settling in a shorter pulse, where the DC mismatch accounts for only a few picoseconds. The error of about 40 ps at 0.4 V at ss 125 C is also well beyond the pump mismatch times the pulse. The error at 0.8 V moves from 15.3 ps with high passives to -26.5 ps with low ones at ss 125 C. With corner files that mix the two sets, low resistors alone give -16.1 ps and low capacitors alone 1.3 ps. The resistor part comes entirely from the bias resistor of the unity-gain buffer (`ugb`), whose current sets how the pump's idle node follows `vs`. Lengthening that resistor by the ratio of the high to the low sheet resistance at ss_125C_1v71_rclow gives 1.3 ps, and shortening it by the same ratio at ss_125C_1v71 gives -16.1 ps. The capacitor part and the error of about 40 ps at 0.4 V are not traced yet. The worst error stays within 80 ps at every corner and crossing, so the buffer's bias was left as it is.
