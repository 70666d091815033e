# Phase converter receiver

A single self-biased complementary receiver on each side, driven straight from the line, was tried first. At tt with the line's low level at 1.2 V it took 700 ps from the input crossing to `out`, against 280 ps at 0.4 V. The common mode of the line sits between 1.45 and 1.5 V there, so the receiver's PMOS half has almost no gate drive and its bias node settles at a very low current.

An NMOS pair with PMOS diode loads and mirrored push-pull outputs was tried next. With its tail gate at vdd and a length of 1 um the tail pulled the pair's sources to 0.48 V at tt, which turned the off side on at a 1.2 V low level and drew 138 uA. With the tail lengthened to hold about 20 uA it was even across the line levels but took 450 to 700 ps at tt.

The receivers are now fed through NMOS source followers, which move the common mode to about 0.7 V for every line level, and two crossed self-biased receivers give `out` and `outb`. A cross-coupled pair of equal strength to the first inverters makes the two sides cross together. A weaker cross-coupled pair (0.42 um at 0.3 um length with 1 um first inverters) was tried and raised the rise and fall difference to 35 to 40 ps at tt, so the equal-strength pair was kept. The output PMOS width was then raised from 2.52 to 3.4 um, which brought the rise and fall difference at tt from 9.4 ps to under 1 ps.

The ss 125 C corner still shows `out` rising 14 to 20 ps after its fall in the output path testbench, and the delay is 510 to 590 ps at the ss corners. Both remain open.
