# Sustained-error case on the drawn line

After the fits were made again from the extracted line, the logic bench failed three checks at ss_m40C_1v71: `sustained_error/forced_lock_clears`, `sustained_error/forced_loss_recorded` and `status_bits/loss_sets_loss`. The case locks at 80 MHz, forces the lock band and steps the reference to 40 MHz, which that band was expected to miss. On the drawn line band 1 at ss -40 C reaches 40 MHz at the slow end of its control range, so the forced loop simply relocked there, no loss of lock followed, and the case's own check reported "band 1 reaches 40 MHz". The logic did what it should.

The case now keeps 40 MHz wherever the forced band misses it and otherwise steps the forced run to the highest reference below 40 MHz, in 5 MHz steps, that the band cannot reach, so its error is sustained on every fit. The free run still steps to 40 MHz and must relock there. All 15 cases pass on the four fits of the drawn line.
