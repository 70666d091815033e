# charge_pump: slow leg nodes behind the steering switches

With the replica loaded as in the line, the pump still took 0.60 fC out of vs on the coincident pulses at 0.9 V at tt (pfdcp_static testbench), a static error of -33.5 ps. The leg nodes sat 140 mV below vs on the sink side and 280 mV above it on the source side, both when steered to vs and when steered to idle. The 0.84 um standard-threshold pass gates, with their sources near 0.9 V, had little overdrive after body effect and presented 7 and 13 kohm. The time constant of each leg node was then longer than the 170 ps pulse, so neither side delivered its full charge and the two sides lost different amounts.

The steering switches now use 2 um low-threshold NMOS devices and 2 um PMOS devices, with 1 um dummies. At 0.9 V the pump's charge on the coincident pulse fell to -0.11 fC and the static error to 5.9 ps.
