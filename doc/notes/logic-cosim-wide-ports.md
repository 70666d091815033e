# logic: trim outputs hang the d_cosim deck

With `trim_rise` and `trim_fall` added as 60-bit ports of `yanvel_ctrl`, a deck with the d_cosim wrapper and the logic alone, clocked at 80 MHz at tt_25C_1v80, stopped making progress just after reset (outside CI, `ngspice -b`). With the trims left out of the d_cosim output vector, a 5 ns transient had not finished after 300 s, and with the 120 trim bits in the vector on digital nodes of their own, a 300 ns transient had not finished after 120 s. The same 300 ns deck with the previous logic took 2.1 s.

The Icarus shim of ngspice (`ivlng.so` and `ivlng.vpi`, read in ngspice's sources) keeps one 32-bit value word a port. For a port wider than 32 bits its output loop starts its mask from a shift by the port's width less one, which is out of range, and the loop never clears the upper bits of the change word, so it can spin for ever once a trim output changes, as it does at reset.

The transistor benches now compile `yanvel_ctrl_cosim` (`benches/cosim/yanvel_ctrl_cosim.sv`) as the Icarus top. It has every port of `yanvel_ctrl` except the trims, which stay inside, because the benches tie the line's trim cells to mid-code on the rails. Every port of the top through d_cosim must stay at 32 bits or fewer. With it the 300 ns deck took 1.7 s and a 3000 ns deck 14.1 s, against 2.1 s and 13.5 s for the previous logic, and `reg_rdata` read 0x20 at address 12 through the bridges.

The loop bench at tt_25C_1v80 (design runs of `signoff sim`, the full closed run on the schematic) gave the same figures on commit 6cf0aa8 as on commit 1f84405 before the trims, `lock_error_ps` 17.632, `lock_drift_ps` 5.927 and `lock_flag` 1 among them. Its closed run took 15.0 minutes at 0.905 CPU s a simulated ns, against 14.0 minutes at 0.843 s before, on a machine shared with other runs.
