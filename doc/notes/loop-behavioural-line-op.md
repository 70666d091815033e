# Operating point of the behavioural line

The first steady run of the loop bench's behavioural line (`benches/behavioural/line.spice`, open loop at ff_m40C_1v89, band 4, `vctrl` 0.70463 V, `build/loop/ff_test/steady_b.log`) had no operating point. Dynamic and true gmin stepping failed with `singular matrix: check node xcore.xline.y8`, source stepping failed, and the transient's own operating point stopped with `timestep too small`.

Each stage's charging current divided by the stage delay, which the line computes as the voltage of its own node `dstage`. In the first Newton iteration that node is still at 0 V, so every stage's current and its derivative were infinite, and the stage nodes, which connect to nothing but their source and a capacitor that is open at DC, were left without a usable conductance.

The divisor is now `max(v(dstage), 1)` (1 ps), which only acts before the node has settled, since the delay itself is held at a fifth of the fitted stage delay or more. Run again with everything else unchanged, the deck found its operating point and ran its five launches in 35 s beside the transistor line's run of the same deck.
