# logic: slow cold start

The band search started in band 0 and moved one band at a time, each move costing the 64-cycle preset, the launch, the 8 ignored cycles and the climb of `vctrl` to `high`, about 89 cycles in all. At ff -40 C a 40 MHz reference locks in band 7, so the cold start at 400 MHz took seven moves and 19.54 us on the committed fit, against the 20 us of the stretch row and of the logic bench's own check. The other corners took 7.84 to 12.09 us at 400 MHz and 2.75 to 5.20 us at 800 MHz (the model's cold lock on the sequencer of commit 8c8ed90).

The search now halves the range of bands that can still lock at each move, from a start band of 3, so it needs three moves at most, and `harmonic` with `low` or `low` with `late` at the minimum-delay start of a slow band sends it to faster bands as before, keeping it off harmonics. On commit 19279df the cold start takes 1.62 to 3.55 us at 800 MHz and 3.32 to 8.42 us at 400 MHz over the four committed fits, the slowest again ff -40 C at 400 MHz, now through bands 3, 6 and 7. The logic bench's cold check is 10 us.
