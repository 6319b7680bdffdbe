# ring_start bench: run time

The ring_start deck releases bands 0 and 15 of the loaded ring from the latched state, for 4 and 2.5 ns at steps of up to 2 ps. On cd2aaf9 at tt it took 120.4 seconds of wall time on one thread, with the yardstick at 17.8 s before it and 18.2 s after the deck benches that followed, so about 2.4 minutes on the slower machine.

The figure takes each band's free-running period from its last four cycles. Cutting that run's waveforms short gave the same cycles lost within 0.0002 down to 2.25 ns for band 0 (0.1155 against 0.1156) and 1.1 ns for band 15 (0.2824 against 0.2825), with 11 or 12 edges against the 11 the measurement needs. The runs now last 3 and 1.5 ns, which leaves room for a slower corner. The bench at tt on 9d1d6a6 gave cycles_lost_max 0.2826 against 0.2825 (limit 1), band 0 0.1155 against 0.1156 and the same free-running frequencies, in 104.6 seconds. A second run on the same code took 106.6 seconds with the yardstick at 19.7 s before it and 20.0 s after it, about 2.0 minutes on the slower machine. At ss_hot, where band 0 runs slowest at 2.30 GHz, the shorter runs gave cycles_lost_max 0.3608 and band 0 0.1223, against 0.36 and 0.12 in the README's Results table.

The transients are now a small part of the bench. Two fewer nanoseconds of transient saved only 14 to 16 seconds, so by these two runs the rest takes about 70 seconds. We think the two operating points of the loaded ring take most of it, since the log shows dynamic gmin stepping with a singular matrix on a tap load's node, but we did not time them apart. We did not try a cheaper start that keeps the bias at its operating point and the ring latched, nor a larger step.
