# Edge detector delay race

The detector has one side per input. Each side discharges a copy `x` (or `xb`) of its input through a high_po resistor, and a stack gated by the input and by `x` pulls a node low for the time that `x` stays above the stack threshold. A NAND of the two nodes gives the pulse. The converter's falling edges are slow, so each side uses its own rising input only.

A version with an AOI22 output and a pull-up stack of two PMOS gated by `x` and `xb` held the pulse until the opposite input had fallen. At ff -40 C the converter's falling edge came before `x` was low, the pull-up never turned on and the pulse lasted 6.5 ns. The current version pulls each node up with its own resistor, so a side ends its pulse without the other side.

A NAND with a single pull-down stack started the pulse from `pb` 12 ps later than the pulse from `pa` at tt, because the stack's middle node was charged on one edge only. The pull-down is now two stacks of opposite order, and the two pulses start within 0.01 ps of each other.

`x` starts to fall as soon as its input rises, so it races the pulse's own rising edge. At ss -40 C 1.71 V with 1.26 um NAND pull-ups and standard-threshold stacks the pulse reached only 1.31 V, the combiner's latch did not flip, and the output clock stopped (output path testbench, 800 MHz). Low-threshold stacks of twice the width and 3.4 um pull-ups bring the pulse to 1.45 to 1.5 V there, and the clock runs with a duty cycle of 46.7%.

The width still depends on the reference rate, because the 290 kohm pull-up of `x` takes about 2 ns to restore it. At 40 MHz the pulses are 30 to 40 ps wider than at 80 MHz. At ss 125 C 1.71 V they are 262 to 291 ps, above the 250 ps limit. At ss -40 C with a 0.4 V line level the weak set pulses give a 21 ps output period error.
