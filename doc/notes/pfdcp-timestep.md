# pfdcp: charge integral depends on the time step

The static error comes from the integral of the current in the source that holds vs, and with trap and a 20 ps maximum step it read -57 ps at 0.8 V at tt. Trap with 5 ps and 2 ps steps gave -39.5 and -39.8 ps, and gear with 20 ps gave -33 ps. The held node rings from step to step under trap at the coarse step. The bench runs with a 5 ps maximum step, which makes a corner take about four minutes.

With the present blocks the 5 ps step made a corner take 9 minutes in CI. On the CI run's own tt_25C_1v80 deck, a 10 ps step moved the three slices' static errors from -2.00, 26.63 and 5.80 ps to -1.63, 26.75 and 5.65 ps in 0.56 of the time, and a 20 ps step moved the third to 2.40 ps. The bench now runs with a 10 ps maximum step.
