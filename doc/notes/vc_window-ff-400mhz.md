# vc_window: no 400 MHz lock inside the window at ff -40 C

The model bench's fit at ff_m40C_1v89 (`make fits`, `model/fits/ff_m40C_1v89.fit`) gives no lock at 400 MHz from a preset band and no cold start at 400 MHz: `yanvel-model figures` reports "no lock within 200 us" for both. In the logic bench on the same fit, `cold_400` ends in calibration failure, and the 35 MHz reference of the `reach` case does not lock either.

The line itself reaches 400 MHz at ff -40 C. The line bench gives 305.8 MHz at the top of the stated control range (0.925 V) in band 7. The model needs band 7 at about 0.83 V for a 40 MHz reference, but `high` from `vc_window` trips at about 0.735 V at this corner, so the band search reaches band 7, sees `high` and reports a calibration failure as designed. The usable range at ff is therefore the window's, not the control range's, and `range_low` on the line bench does not see it.

Nothing has been changed. Either the slowest band must be slower at ff (more band load), or the window's high threshold must track the corner's control range. The row `lock_time_400` and the logic bench's row stay open with this cause.
