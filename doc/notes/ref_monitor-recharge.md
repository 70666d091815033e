# ref_monitor: recharge on each edge

The monitor recharges a MIM capacitor to vdd through a PMOS during a pulse made on each reference edge (an XNOR of the reference and its delayed copy), and a resistor-referenced NMOS mirror discharges it. `lost` rises when the ramp falls below the threshold of a long-channel inverter.

In the first cut the reset PMOS was 4 um wide and the pulse was about 0.6 ns at ff, so each edge recharged only part of the way. In the ref_monitor testbench at ff_m40C_1v89 the ramp sat as low as 0.70 V while the reference ran at 40 MHz with a 20/80 duty cycle, and the trip times over the four sign-off corners were 129 to 245 ns. The reset PMOS was doubled to 8 um, which holds the ramp above 1.5 V at every corner, and the capacitor was reduced to 11.3 um by 11.3 um to centre the trip time in its window (69 to 133 ns).
