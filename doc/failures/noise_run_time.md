# Noise bench: run time of the ISF transients

We ran the noise bench by hand at tt on cd2aaf9 (`python3 benches/noise.py --corner tt`) on a machine shared with other simulations. It took 968.5 ngspice CPU seconds. The yardstick took 17.2 s before it and 24.3 s after it, so on the slower machine the run comes to 14.6 to 20.6 CPU minutes, 17.1 with the mean of the two. The band-choice fit took 206.2 s (preset 0.3, the five ring runs 205.9), the three ISF transients 683.4 s (263.2, 216.6 and 203.6 s at N = 12, 14 and 16), the block runs 19.1 s and the `.noise` runs 59.8 s, of which the PFD's edge nodes took 39.2. The ISF transient at N = 12 simulates 10.7 ns in 5,695 time points, so its 2 ps maximum step holds nearly everywhere, and it costs about 25 CPU s a simulated ns here.

We tried two cuts of the ISF transients and kept neither. Each was checked against that run at tt. To save time, the check reran only the ISF transients and the decks built from them (the stage, divider and phase buffer `.noise`), and took the fit, the block runs and the other `.noise` runs from the run above, whose decks they would have repeated unchanged. A rerun of the unchanged ISF decks this way gave every figure to every printed digit, in 686.6 s for the three transients.

The first cut raised trtol from 7 to 14 with a 4 ps maximum step, and left out the tap loads behind tap buffers 1 to 7. At N = 16 alone, trtol 14 with the 4 ps step took 2,586 time points against 4,433 and moved the ISF's rms by -0.7%, and leaving out the tap loads as well moved it by +0.04% more. The three transients took 442.8 s against 683.4 s (yardstick 17.1 and 18.9 s around the run). noise.rj_ps moved from 17.687 to 17.696 ps, the ring's jitter by -1.1 to +3.0%, vi_stage, the pump, the filter, the reference and the PFD by under 0.1%. The divider's jitter rose by 16.5, 2.8 and 14.8% at N = 12, 14 and 16 and the phase buffer's moved by -5.9 to +11.7%, so the cut failed. These two sources come from the waves of the ISF run near its first fb edge and its preroll, where the coarser steps change the slew and the switching points that the frozen nodes take.

The second cut left out only the tap loads, at the bench's own step and tolerances. The three transients took 603.6 s (yardstick 19.8 and 28.5 s around the run). noise.rj_ps moved from 17.687 to 17.686 ps, but at N = 16 the ISF's rms fell by 11.8% and the ring's jitter by 16.1% (1.769 to 1.485 ps), and the phase buffer's moved by -9.3 to +5.8%. The ring's frequency agreed within 0.01%, so this comes from where 20 kicks land on the ISF's narrow peak, as in the ss_hot results of the noise budget, and a cut that shifts the waves by little can move the ring's figure by more than a few percent.

What stays is the fit, at 3.6 to 4.4 CPU minutes a corner on the slower machine on its own, and three transients of 20 kicks each, which did not settle at 0.618 periods apart. Together they put the bench well above its 6 minutes with any cut of the transients we tried. We did not try kicks 1.118 periods apart at every ratio, a shorter preroll or tail, or a shorter PFD edge sweep.
