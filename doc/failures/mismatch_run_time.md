# Mismatch bench: run time against its 4-minute line

The architecture gives the mismatch bench 4 CPU minutes a corner on the slower machine. We ran the bench at tt by hand (`python3 benches/mismatch.py --corner tt`) on a machine shared with other simulations, with `make yardstick` just before and after each run. At cd2aaf9 it took 669.3 s of ngspice CPU beside a yardstick of 15.4 and 14.5 s, which is 16.4 minutes on the slower machine. The ring fit's five knot and edge runs took 210.7 s, its secant and lock runs 35.5 and 28.5 s, the drive sweep 16.7 s, the nominal run 15.0 s and the twenty seeds 362.5 s. In the transient of a seed nearly all the time is in the device loads, at about four Newton iterations a time point.

## What was cut

Each seed's window held 2.25 periods after the 0.3 ns settle, to hold one whole cycle from a rise of phase 0. It now holds 1.3 periods, and the spacing is read over one ring cycle from the first rising edge of any phase to that phase's next one, which gives the period. Each phase's duty comes from its first whole pulse, high or low, over that period. In a run 1.5 ns long of seed 1104 at tt, every cycle after the first read the same worst spacing within 0.04 ps (2.671, 2.635, 2.638 and 2.674 ps), so the cycle that the window reads does not matter beyond that. The nominal run keeps its 2.25 periods, since the kick device's threshold is printed at the run's last point. With 1.3 periods the detect margin read 114.8 mV against 111.8 mV, because the run stopped at another point of the cycle.

The bench's ring fit ran band 8 at both window edges for the tuning curve, which only ranks two bands that the count can reach. The bench now runs the three knot bands first and the two edge runs only where the count reaches more than one band. The secant step and the lock run are as in the step bench's fit. At tt the count reaches band 9 alone, so the two longest runs of the fit are left out.

## The check

At 4be1150 the bench at tt gave a worst spacing of 2.667 ps against 2.635 ps before, with seed 1104 the worst in both. The duty lay within 47.50 to 50.58% as before (47.4996 and 50.5812% against 47.5018 and 50.5756%). The systematic spacing read 0.040 ps against 0.045 ps, the detect margin 111.8 mV, the band 9 with 22 units and the lock voltage 356.9 mV, all as before. Seed 1120 moved most, by 0.046 ps. Every seed landed within 2% of 4 GHz on its first run. The misses of phase_spacing stay misses.

That run took 591.3 s of ngspice CPU beside a yardstick of 23.9 and 23.6 s, which is 9.1 minutes on the slower machine. The knot runs took 141.7 s, the secant and lock runs 42.7 and 34.3 s, the drive sweep 17.9 s, the nominal run 17.7 s and the seeds 336.2 s. The machine was more loaded than in the run before, and the same secant deck took 1.20 times its earlier CPU against 1.59 times for the yardstick. Scaled by the secant run instead, the cut bench takes about 12 minutes. We also ran the bench at 4be1150 at ss_hot, without a run before the cut beside it, and compared it with the README's figures there. It gave a worst spacing of 3.253 ps against 3.29 ps, duty 46.76 to 49.91% against 46.76 to 49.92%, a systematic spacing of 0.179 ps against 0.182 ps, a detect margin of 56.6 mV and band 12 with 25 units, every seed on its first run. That run took 548.7 s beside a yardstick of 18.6 and 16.9 s, which is 11.3 minutes on the slower machine. We did not run ff_cold with the cut.

## What did not work

On seed 1104's deck at tt a step limit of 3 or 4 ps instead of 2 ps took 17.4 and 20.0 s against 17.0 s, since more steps were rejected, and moved the worst spacing by 0.05 ps at 3 ps. A chgtol of 1e-14 instead of 1e-16 took 17.2 s and moved it by 0.02 ps. A reltol of 2e-3, an abstol of 1e-10 and a vntol of 1e-5 left the Newton iterations within 3% and saved no time. Gear's method at 4 ps took 29.1 s. The settle stays 0.3 ns, since an earlier start moved seed 1104 at ss_hot by 0.04 ps.

## What stands in the way

The bench is still over its line by two to three times. The three knot runs, the secant run and the lock run keep the ring fit's own run lengths, 8.5 ns of simulated time, and are about 37% of the bench. Twenty seed runs of 0.625 ns are most of the rest. The loaded ring costs 21 to 27 CPU seconds a simulated nanosecond on this machine, whose yardstick took 15 to 24 s, so the 4 minutes hold about 7.5 ns of it, less than the fit alone.
