# Pump current against the stage current

The pump was first sized for a 250 uA tail, the current of the fastest band at the low end of the control range. The line bench put the 800 MHz point at tt_25C_1v80 in band 2 near vctrl = 0.66 V, where the tail carries about 88 uA, so the pump gave about 7 uA and `beta` came to about 0.04, which would settle a 200 ps start in well over a hundred reference cycles. The mirror ratio from the tail was cut from 1:20 to 1:5 (`ratio` in `charge_pump.spice`). The pfdcp bench then gave 48 uA up and 51 uA down at vs = 0.66 V with every leg on, and `beta` near 0.2 at the tt lock point (K_D of 11.8 ns/V for the ten stages from the loop bench, Cs + Cp = 4.5 pF).
