# vc_window: decision memory in the high comparator

Each comparator is a StrongARM latch whose outputs set an SR latch that holds the result while the StrongARM precharges. In the first cut the StrongARM outputs drove the SR latch gates directly. In the vc_window testbench at tt_25C_1v80 the high comparator tripped at 1.118 V on a rising `vctrl` and at 1.080 V on a falling one, about 19 mV either side of its 1.100 V tap. Lowering the divider impedance by a factor of 7.5 did not change it, so the taps were not the cause.

The input capacitance of a NAND gate depends on the state of its output, so the SR latch loaded the two StrongARM outputs unequally according to the last decision, which acts as an offset that follows the previous result. An inverter now sits on each StrongARM output. Those inverters are reset with the StrongARM every cycle, so the load no longer depends on the held state, and the residual hysteresis is within the 5 mV resolution of the ramp.
