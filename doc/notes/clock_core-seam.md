# Late tenth falling phase at the output seam

In the first closed loop the gap from the tenth falling phase to the next first rising phase stood 99.6 to 147.0 ps above the mean stage gap at the four sign-off corners (`output_seam` in the results of the README), against 80 ps. The ph10 complement converter carried `b` straight to the detector and the lock window, and the ph5 converter also drove the launcher's harmonic flop, while every other converter output drove only its edge detector and a few femtofarads of stand-in gates. The ph10 falling edge therefore arrived late against the other phases, and ph5 rose late behind its tap.

Every converter output now drives its edge detector and one `tap_buffer` (two inverters) and nothing else. The detector and the lock window take `detector_a` and `detector_b`, the launcher's reset input takes the buffered ph9 (`ret`) and the harmonic flop the buffered ph5. The loop delay that the detector sees still runs from `a` to `b`, because both pass an equal buffer.

An open-loop launch near the 12.5 ns loop delay of the 800 MHz lock (`benches/blocks/seam.sh` at the preset band) gives the gaps between the twenty converter edges. The same launch was run on the earlier netlist at ss_125C_1v71, band 1:

| gap (ps) | earlier netlist, vctrl 0.5938 V | tap buffers, vctrl 0.5759 V |
|---|---|---|
| ph3 to ph4 rising | 692.2 | 675.0 |
| ph4 to ph5 rising | 674.2 | 674.9 |
| ph5 to ph6 rising | 708.1 | 674.9 |
| ph8 to ph9 rising | 682.9 | 674.8 |
| ph9 to ph10 rising | 698.3 | 675.5 |
| ph8 to ph9 falling | 554.4 | 539.4 |
| ph9 to ph10 falling | 618.3 | 537.9 |

ph5 rose about 17 ps late and the tenth falling phase about 63 ps late on the earlier netlist. With the tap buffers every rising gap after the first lies within 1.3 ps of the others and the falling gaps fall smoothly from 550 to 538 ps, with no step at ph10.

In this single launch from a line at rest the rising gaps stand about 65 ps above the mean of the eighteen and the falling gaps about 65 ps below it at ss_125C_1v71 (21 ps at tt_25C_1v80). The earlier netlist shows the same split, so the tap buffers do not cause it. Whether it remains in the periodic closed loop, where it would count against stage spacing, has to be read from the loop bench.
