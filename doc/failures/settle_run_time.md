# Settle bench: run time over its line

The settle bench's line is 7 CPU minutes a corner on the slower machine. We ran the unchanged bench at tt by hand on cd2aaf9 on a machine shared with other simulations. It took 760 CPU seconds, with the yardstick at 21.6 s before it and 16.9 s after, so about 14.5 minutes scaled. The band-choice ring deck took 213 s for 4,820 time points, the table at band 9 250 s for 5,927 points, and the settling run 295 s for 87,228 points. The ring runs and the settling run take their largest allowed step (2 ps and 5 ps) almost everywhere, so their cost follows their simulated time. The load of the shared machine moved CPU times by more than 10%: the same band-choice deck took 240 s in a later run. So we compare time points, and price them at the first run's CPU a point.

We kept one cut. Each table run now lasts for the frequency that the band curve and band 8's tuning give the picked band at its vctrl, less 10%, instead of 70% of the band's frequency at preset. At tt these estimates met band 9's table within 0.4%. The table fell from 5,927 to 5,458 points, about 20 CPU seconds at tt, which leaves the bench near 14.1 minutes scaled, twice its line. It was checked in the tt run of 838ba2f below, together with a start-state cut that we then took out. The final form ran once at ff_cold on 47ea312, the corner where the bench costs most. There it picked band 7 with trim 1, its start error read 481.6 ps, its wander 0.01 ps and its hold shift 0.03 ps with no slip, against 481.6, 0.10 and 0.05 ps in the Results table, and it stopped after 80 of 112 cycles. It took 1,058 CPU seconds with the yardstick at 17.7 and 23.7 s, about 18.7 minutes scaled, of which the band-choice deck 303 s, the table 349 s for 5,843 points and the settling run 405 s.

The cut we took out started the settling run's bias, pump, dummy buffer and filter from their operating point at preset with the run's trim, written by `wrnodev` from the preset deck, so that preset held vctrl for 12 ns instead of the 60 ns that the bias needed to start from zero current. At tt on 838ba2f the settling run fell to 77,336 points. Band 9, trim 5 and the stop after 56 of 88 cycles stayed, the start error went from 486.6 to 487.5 ps, the wander from 1.06 to 1.04 ps and the hold shift stayed at 1.83 ps, all from the schematics. At ff_cold the same form stopped 64 ns after release with "Timestep too small" on ref and singular-matrix warnings on the PFD node xpfd.nmcp, the failure that larger steps gave there before. The bench failed the run, as it should.

We also tried larger steps for the settling run, on the first tt run's own deck with the reference driven straight from its source instead of through 100 Ω. At 10 ps it took 52,293 points, but the stop came after 64 cycles instead of 56 and the hold shift read 1.29 ps instead of 1.83, a move of half the row's 1 ps limit, so we did not keep it. At 20 ps the loop never met the stop rule within 200 cycles, and the PFD's node xpfd.nmcn gave singular-matrix warnings.

What stands in the way is the ring runs, which cost about 40 ms a point and hold about 10,000 points, and the settling run, which needs its 5 ps steps for its picosecond rows and its 60 ns pre-run for a start that holds at ff_cold.
