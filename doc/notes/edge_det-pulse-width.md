# Edge detector pulse width

The delay path of the first edge detector had about 10 kohm of xhigh_po poly into an 18 fF MIM capacitor and gave pulses of 370 ps at tt. The capacitor was cut to 8 fF, which gave about 210 ps at tt.

The output NAND first had `nr` on the top device of its stack and `nf` on the bottom one. The pulse on a falling edge then came 21 ps later than the pulse on a rising edge, and the output period error at tt and 800 MHz was 15 ps. The NAND now has two half-width stacks with the inputs in opposite order, and the period error in the same run fell below 0.01 ps.

The width still tracks the corners more than the range allows. With the resistor at 1.65 um the pulse is 157 to 168 ps at ff -40 C, 229 to 239 ps at tt, 323 to 338 ps at ss 125 C and 362 to 377 ps at ss -40 C. The xhigh_po resistance rises at the high-resistance corner and in the cold, so the poly does not offset the slow devices. The pulses still end well before the next opposite pulse (625 ps at 800 MHz), so the combiner works at every corner, but the 250 ps upper limit is missed at both ss corners.
