# logic: status bits set by the wrong event

A reference edge late by 30% of a period shortens the next period, so the launcher's `harmonic` is high at that one edge. The sequencer took any synchronised `harmonic` as a harmonic lock: in lock it cleared lock and preset the filter, and the status register recorded a harmonic and a loss of lock. `lost` also set the loss-of-lock bit, and made it read 1, whether or not there was a lock to lose. The logic bench's new case `status_bits`, built against the sequencer of commit 8c8ed90, read status 0x47 at tt after one late edge in lock (lock, loss of lock and harmonic), and after a reference stopped in the first preset, before any lock, read the loss-of-lock bit beside the reference-lost bit at every corner.

`harmonic` now acts, and sets its bit, only when it has lasted 4 cycles with the detector running, which a harmonic lock does in every cycle. The loss-of-lock bit is set by a fall of lock only, and for `lost` by a flop that keeps the lock of the edge before `lost` cleared it. On commit 19279df the late edge raises `harmonic` and sets no sticky bit at any corner, the early stop sets the reference-lost bit alone, the change from 40 to 80 MHz sets the harmonic bit, and a sustained error in a forced band sets the loss-of-lock bit alone.
