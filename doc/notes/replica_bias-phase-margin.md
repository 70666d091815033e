# Replica loop phase margin with the vbn plates

Four 1 pF MIM plates were put on vbn at the line to hold the tail kicks, and the amplifier was made its own compensating load. Both halves were scaled to 16 times the 17 uA bias, and the 350 ohm poly resistor between the amplifier output and vbn was replaced by metal. The replica loop testbench (`benches/blocks/replica_loop_tb.sp`, loop gain from the amplifier and the replica path, each driven by a test current with the other inputs held) then gave these figures at tt_25C_1v80, in `build/circuits/blocks/replica_loop_tt_16x.log`:

| vctrl (V) | crossover (MHz) | phase margin (deg) | 10 mV step |
|---|---|---|---|
| 0.425 | 93 | 76.7 | 3.6 ns to 2%, 1.5% overshoot |
| 0.55 | 150 | 53.6 | |
| 0.70 | 212 | 33.7 | 8.8 ns to 2%, 37% overshoot |
| 0.90 | 223 | 23.4 | 8 dB of closed-loop peaking |

The NMOS half turns on above about 0.6 V and more than doubles the amplifier's transconductance. The crossover then moved up to where the poles at the replica node and at the mirrors take 60 degrees or more, because the four-times input pairs load the replica node with about 0.2 pF.

The NMOS half went back to four times the bias with its first sizes, and the amplifier now reaches vbn through about 100 ohm of poly (`res_generic_po`, w = 1, l = 2). The resistor and the plates put a zero near 340 MHz into the loop. Over each corner's control range the same testbench then gives:

| corner | vctrl range (V) | phase margin (deg) | 2% settling at the low end | bias current (uA) |
|---|---|---|---|---|
| tt_25C_1v80 | 0.425 to 0.900 | 71.2 to 95.2 | 6.8 ns | 325 to 511 |
| ss_125C_1v71 | 0.425 to 0.900 | 73.5 to 96.8 | 11.9 ns | 254 to 390 |
| ss_m40C_1v71 | 0.300 to 0.700 | 80.2 to 99.2 | 8.6 ns | 233 to 412 |
| ff_m40C_1v89 | 0.450 to 0.925 | 70.3 to 94.1 | 4.2 ns | 438 to 687 |

The step response shows no more than 1.1% overshoot anywhere in these ranges. Settling at the low end is slower than with the sixteen-times NMOS half, because only the PMOS half works there and the plates are five times the old load. Its time constant (about 3 ns at ss_125C_1v71) still lies well inside the 12.5 ns reference period, and in lock the share step on vctrl is close to zero.

vbp needs no plates of its own. It is tied to vctrl through metal, and vctrl carries the loop filter's main capacitor.
