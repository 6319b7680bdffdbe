# Settle bench: run time over its line

The settle bench's line is 7 CPU minutes a corner on the slower machine. We ran the unchanged bench at tt by hand on cd2aaf9 on a machine shared with other simulations. It took 760 CPU seconds, with the yardstick at 21.6 s before it and 16.9 s after, so about 14.5 minutes scaled. The band-choice ring deck took 213 s for 4,820 time points, the table at band 9 250 s for 5,927 points, and the settling run 295 s for 87,228 points. The ring runs and the settling run take their largest allowed step (2 ps and 5 ps) almost everywhere, so their cost follows their simulated time.

We kept two cuts, checked together by one run at tt on 838ba2f against the run above. The settling run's bias, pump, dummy buffer and filter now start from their operating point at preset with the run's trim, written by `wrnodev` from the preset deck, and preset holds vctrl for 12 ns instead of the 60 ns that the bias needed to start from zero current. Each table run now lasts for the frequency that the band curve and band 8's tuning give at its vctrl, less 10%, instead of 70% of the band's frequency at preset. At tt these estimates met band 9's table within 0.4%. The settling run fell to 77,336 points and the table to 5,458. Band 9, trim 5 and the stop after 56 of 88 cycles stayed. The start error went from 486.6 to 487.5 ps, the wander from 1.06 to 1.04 ps, the hold shift from 1.83 to 1.83 ps, and the final offset from 0.44 to 0.44 ps. These figures come from the schematics.

The bench took 833 CPU seconds in that run, with the yardstick at 19.2 and 19.7 s, about 15.7 minutes scaled. The same band-choice deck took 240 s against 213 s before, so the load of the shared machine moved the CPU time by more than the cuts. At the CPU a point of the first run the cuts save about 7%, which puts the bench near 13.4 minutes at tt, still about twice its line.

We also tried larger steps for the settling run, on the first run's own deck at tt with the reference driven straight from its source instead of through 100 Ω. At 10 ps it took 52,293 points, but the stop came after 64 cycles instead of 56 and the hold shift read 1.29 ps instead of 1.83, a move of half the row's 1 ps limit, so we did not keep it. At 20 ps the loop never met the stop rule within 200 cycles, and the PFD's node xpfd.nmcn gave singular-matrix warnings.

What stands in the way is the ring runs, which cost about 40 ms a point and hold 10,000 points, and the settling run, which needs its 5 ps steps for its picosecond rows. We have not timed the other corners' fits and runs on this code beyond the confirmation run at ff_cold.
