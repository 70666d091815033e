# charge_pump: net charge on short coincident pulses

With matched DC currents (19.1 and 18.8 uA at 0.8 V) the pfdcp bench at tt still showed -0.83 fC a cycle with coincident edges, a static error of -44 ps. Disabling the pump removed it, and holding the share generator off did not, so the charge came from the pump currents during the 170 ps pulses. The source legs were twice as wide as the sink legs, so their output node carried about twice the capacitance. Part of the charge that a leg moves in a short pulse is still on that node when the switch turns off and goes to idle instead of vs, so the source delivered less than the sink.

The sink legs now use 2/4 um units, the same area as the 2/2 um source units, and the steering switches were widened to lower their resistance. The error fell to -31 ps at 0.8 V. The remainder has not been traced yet.
