# Reduced delay deck: loads of the untimed phases

The model's fit runs its delay table on an open loop reduced from the clock core. The first form kept only the loads of the converters whose outputs a record times (`a`, ph1, ph5, ph9 and ph10: their edge detectors and tap buffers), and left out the edge detectors and tap buffers of ph2 to ph4 and ph6 to ph8, the detector and the lock window. At tt_25C_1v80 on bands 0, 3 and 7 it gave `D` 0.32% longer than the whole core at band 0's fast end (4476.8 ps against 4462.4 ps), 0.17% at band 3's and 0.06 to 0.08% at the slow ends (design runs of `delay_table` outside sign-off on commit 8af74a9).

The edges showed where it came from. The buffered `a` and `b` each arrived about 8 ps earlier without the detector and the lock window on them, which cancels in `D`, but the line itself ran slower: at band 0's fast end ph9 rose 7.3 ps and the ph10 complement 14.8 ps later than in the whole core. A converter's output load reaches the line through its input pair, so the loads of the untimed phases move every stage that carries one. With those tap buffers put back (and no other change) the worst difference over the same six points was 0.11%, at the numerical spread of the deck; with their edge detectors put back instead it was 0.22%. Both trials were netlists derived from that commit in the run folder.

The reduced deck keeps every tap buffer and leaves out the six untimed edge detectors, the detector and the lock window. Run one after the other on one core, with other runs on the machine, the six points took 22 s on it, 15 s on the first form and 58 s on the whole core.
