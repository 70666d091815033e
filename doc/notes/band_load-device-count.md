# Band load size in simulation

The first whole-loop deck had about 1,700 transistors and ran at about 3 s of CPU a simulated ns at tt_25C_1v80, so the closed loop at 800 MHz would have needed well over half an hour. The 24 band loads alone held 312 transistors: each had its own three bit inverters and seven unit capacitors, each with a switch. The inverters now sit once in the line (`band_select`, driving the active-low selects), and each binary weight is one capacitor of 1, 2 or 4 unit areas with a switch of 1, 2 or 4 unit widths. The line keeps the same loads and the band loads fall to three transistors each. Together with the leaner converters and edge detectors, an open-loop launch of the clock core ran at 1.7 s a simulated ns (KLU solver, one thread).
