# Phase converter tail

The converter is a single NMOS pair on a shared tail, with a cross-coupled PMOS load and one skewed inverter on each drain. The tail is a kit resistor to vss with a MIM capacitor across it. The tail settles near the line's low level less one threshold, so the device held at that level stays almost off, and the side it drives is held high by the cross-coupled PMOS. The capacitor supplies the charge of each switching edge, so the drain that is pulled down falls at the full drive of a device whose gate is at vdd.

The first version had PMOS loads gated by the line inputs instead of the cross-coupled pair. It switched in 101 to 110 ps at tt with a 0.4 V low level, but with the low level at 1.2 V the tail sat at 0.13 V and neither output toggled. The load's gate was then only 0.6 V below vdd, so it could not hold its drain high against the pair. Cross-coupling the loads, so each is driven by the opposite drain, fixed it.

With the tail resistor at about 29 kohm (xhigh_po, l = 5 um) and a 50 fF capacitor the delay was 116 ps at tt with a 1.2 V low level and 163 ps at ss -40 C 1.71 V with 1.1 V. At ss -40 C 1.71 V with a 1.3 V low level the outputs stopped toggling, and at ff 125 C 1.71 V the low output sat at 0.31 V. The larger tail current let the device at the low level pull its drain down against the minimum-width load. The resistor is now about 57 kohm (l = 10 um) and the capacitor 128 fF, which toggles at every corner up to 1.3 V (246 ps at ss -40 C, 142 ps at ff 125 C, 124 ps at tt with 1.2 V in the single-converter testbench).

Only the rising output edges are timed. The falling edges take 300 to 1300 ps, because each drain is pulled up by a minimum-width PMOS and the output pull-downs are long devices, so the next stage must not use them.
