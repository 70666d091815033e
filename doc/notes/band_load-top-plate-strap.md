# Band load top plates under a met4 strap

The first drawing of `band_load` covered every MIM top plate with met4 and a full array of via3, as the kit's own MIM cell does. Magic's extraction then gave `node` 2.84 fF to the rails and the substrate, because met4 over a plate couples to the bottom plate outside the capm and every met4 edge fringes to the substrate. That load sits on the stage output in every band and lengthens the fastest band most.

The top plates are now reached by one 0.4 um met4 strap along their bottom edges with a row of via3 on each plate, which drops to the `node` pad in the gap between the two smaller plates. `node` has 1.16 fF to nets other than the plates. The capm of each plate carries its own charge across the plate, which the capacitance-only extraction does not see and which adds no delay worth counting at these sizes.
