# Pump leg count and static error

With the pump's band legs removed, the pump current had to fall with the filter's base capacitance so that `beta` stays under 0.17 in every band. The static error grows as the current falls, and at ss_125C_1v71 it sets the floor. Design runs of the sign-off pfdcp bench at ss_125C_1v71 in band 0, with the single-leg pump of commit e6720d5 at 9 units beside the first filter, and at 10 units beside the banded filter before its share segments were regated (the bench holds `vs`, and in band 0 the plates are open):

| pump units | pump current at vctrl_min, mid-range, vctrl_max, uA | static error at the same points, ps |
|---|---|---|
| 9 | 32.6, 16.9, 7.5 | 52.3, 49.5, 26.8 |
| 10 | 36.4, 18.8, 8.3 | 45.5, 46.9, 21.1 |

The 17-unit pump of the first design gave 43.3 ps there (CI run of f0c1cf7). The error is largest at the low and middle points, not at the top of the range where the current is least, and the charge that a coincident cycle leaves on `vs` falls with the current but more slowly than in proportion. Nine units would have allowed a base of 3.0 pF and about 17 pF in band 7, but the 52 ps passes the 50 ps aim of the loop budget, so the pump has 10 units.

An open-loop slice with ten stages on the replica and no decoupling plates (`benches/blocks/pfdcp_static_tb.sp` at vs 0.9 V) gave -0.5, 13.0 and 26.6 ps with 17, 12 and 9 units, so the bench's own slice with the line's plates on `vbn` is the one to size from.
