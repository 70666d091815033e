# Pairing detector edges at the ends of a record

The lock figure pairs each rising edge of `b` with the nearest rising edge of `a`. The first version kept a `b` edge only when `a` edges lay on both sides of it, because past the last `a` edge the nearest one can be a whole reference period away. In lock the last `b` edge of a record usually lands a few picoseconds after the last `a` edge, so that version dropped a good cycle. The unit test `lock_too_few_cycles` showed it, with three cycles of 1, 2 and 3 ps of error giving only two pairs.

A `b` edge before the first or after the last `a` edge is now paired with that end edge when it lies within half of the neighbouring `a` period, and dropped otherwise. The test `lock_known` places one `b` edge 0.6 of a period outside each end of the `a` edges and checks that both are dropped.
