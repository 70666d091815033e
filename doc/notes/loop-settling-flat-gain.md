# Loop bench settling at the flat loop gain

The CI run of b527a8b failed `lock_hold` at ss_m40C_1v71: `lock_drift_ps` 10.3 against 10, with the other corners at 3.3 to 3.9 ps. The filter's band plates had brought the preset band's `beta` there from 0.245 to 0.125, and the bench counted its settling from the aimed start of 50 ps to a residue of 5 ps, 18 cycles.

The compares of that run show why. The first launches of a line from rest are slow, and the first compares read -215.6, -87.9, -44.4 and -19.3 ps. The loop took them as error, so it started about 100 ps from lock (`start_offset_ps` -100.2) although the bench had aimed at 50 ps. After the fast start the error crept from -1.5 ps to about 13 ps with a time constant of about eight cycles, as a `beta` of 0.125 gives, and over the hold it still rose from 7.7 to about 13 ps, with the cycle-to-cycle spread of about 2.5 ps either way on top. At the earlier `beta` of 0.245 the same 18 cycles had left a residue of under 1 ps.

The count now runs from twice the aimed start, 100 ps, to 1 ps, which the plan's hold rule asks for (the error moving by under 1 ps over 16 cycles). On the committed fits that is 48, 56, 35 and 46 cycles at tt_25C_1v80, ss_125C_1v71, ss_m40C_1v71 and ff_m40C_1v89, and the full closed run at ff_m40C_1v89 is about 950 ns, 21 minutes at the recorded pace of 1.30 s a simulated ns, so the full form is kept at every corner.

In the CI run of 5fc0a6e, with these counts, `lock_drift_ps` read 0.50, 0.25, 7.29 and 0.50 ps at the four corners. At ss_m40C_1v71 the start again landed 103.6 ps from lock, and after the settling the error went on rising slowly, from about 12.4 ps at the start of the hold to 16 to 20 ps at its end, about 0.3 ps a cycle, much slower than the loop's own time constant of eight cycles. Where that slow drift comes from was not traced. It keeps the row within its limit by 2.7 ps at that corner.
