# pfd: reset pulse too long

The first detector put two inverters of delay after the AND of up and dn and used keepers of 1 um length on the output nodes. In the quick detector testbench at tt 25 C the up and dn pulses on coincident edges were 380 ps wide, against 100 to 200 ps. The reset loop had six stages, and the long keeper gates loaded the internal up node so heavily that one inverter took 100 ps.

The delay inverters were removed, the keeper on the output node was cut to one pull-up device of 0.3 um length, and the AND now also pulls the output node high directly through its own device, with a series device that opens the pull-down stack. The loop is three stages. With 5 fF loads the pulse is 127 ps at ff -40 C, 155 ps at tt and 194 ps at ss 125 C.

In the full pfdcp bench, where up and dn also drive the pump switches and the share generator, the pulse is 208 ps at ss -40 C 1.71 V, which misses the 200 ps limit by a small margin. Faster output drivers or a lighter load on the internal up node are the next step.
