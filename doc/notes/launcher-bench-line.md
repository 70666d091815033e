# launcher: line stand-in in the testbench

The launcher testbench closes the loop through stand-ins for the delay line, so `ret` and `ph5` follow `x` by fixed fractions of the reference period. A lossless transmission line was tried first. At tt_25C_1v80 it carried the first edge and then dropped the next one, so `ret` stayed low and every measurement after the first cycle failed. The line also needed the driver's output resistance matched to its impedance, since a first arrival below vdd/2 switched the receiver only on the third transit.

Each tap is now an LC ladder of 40 sections with a 10 kohm impedance, driven through 9 kohm from an inverter and received by an inverter chain. The ladder carries every edge at every corner.
