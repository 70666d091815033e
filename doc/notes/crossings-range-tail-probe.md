# Control-range deck on the extracted stage

The first CI run with the drawn cells failed the crossings bench: its control-range deck read the tail current of stage ph5 as `@m.xph5.xtail.msky130_fd_pr__nfet_01v8[id]`, a device name that only the schematic has. Extraction renumbers the devices and draws the tail as two fingers, so ngspice found no such vector at any of the four crossings, every row of the bench lost its value, and the range limits that the preset and window rows compare against were missing.

The deck now places a copy of a stage tail (12 by 0.5 um, two fingers) on `vbn` with its drain held at ph5's tail node by a unity voltage source, and takes the copy's current as the stage's. The tail-current rule compares currents along one sweep, so the copy serves it exactly where the tail is saturated. The design decks `benches/blocks/line_tb.sp` and `char/delay.sp` read the tail the same way. At ss_125C_1v71 the deck gives the control range 0.45 to 0.9 V on both the extracted and the schematic cells.
