# Share segments and the static error in band 7

The share switch's band segments were first gated by a nand of `share` and the band bit, with an inverter after it for the nmos gate. The pfdcp bench, which runs band 7 beside band 0, then gave 31.0 ps at the top of the range at ss_125C_1v71 in band 7 against 21.1 ps in band 0 (45.5 and 46.0, 46.9 and 50.4 at the lower and middle points). The inverter made each segment's nmos gate lag its pmos gate by a gate delay, while the base switch's two gates cross together, so the segments' channel charge was no longer taken back by their dummies in step.

Each segment's pmos gate now comes from the nand and its nmos gate from a nor of `shareb` and the inverted band bit, one gate each, so both gates cross together. The same run then gave 45.3, 47.1 and 23.0 ps in band 7 and 45.5, 46.9 and 21.0 ps in band 0. Both runs were design runs of `signoff sim signoff/yanvel.toml pfdcp --corner ss_125C_1v71`, the second on the circuits committed as e6720d5 and the first on the same tree with the earlier gating.
