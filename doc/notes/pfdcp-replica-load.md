# pfdcp: replica bias oscillates without the line on vbn

At 0.9 V at tt the pfdcp bench gave -110 ps, with the current into vs swinging by several femtocoulombs inside a cycle even where no pump pulse or share was active. A copy of the deck with an ammeter on each block's vs pin (benches/blocks/pfdcp_static_tb.sp) put almost all of it in the replica bias input. vbn swung between 0.51 and 0.93 V with a 1.35 ns period, and the gate-drain capacitance of the replica's input pair, whose input the bench ties to vs, returned up to 28 uA peaks into vs. The pump, buffer and filter together drew 1.7 fC in the window, and the pump alone 0.11 fC. At 0.6625 V the same oscillation was growing, and at 0.425 V, where the NMOS half of the replica amplifier is off, it was absent.

The replica loop takes its dominant pole from the line's tail gates behind its 350 ohm isolation resistor. In this bench vbn carries only the pump's reference gate, so the loop has no compensation. With ten delay cells on vbn and vbp, as in the line, the replica settles (vbn 0.747 V at 0.9 V), the replica input draws no charge and the same pump gave -33.5 ps at 0.9 V and -17.7 ps at 0.6625 V.

The pfdcp bench now loads vbp and vbn with twelve line stages at rest. The replica bias is still stable only with the line on vbn, so any other bench that takes vbn from it needs the same load. Note that the pump current the bench reads at the top of the range also changes (26.3 and 28.7 uA with the oscillation, 18.9 and 18.4 uA without it).
