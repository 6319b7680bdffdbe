# Model bench: run time a corner against its line

We timed the model bench at tt by hand (`python3 benches/model.py --corner tt`) on the shared 8-core machine, before the change on cd2aaf9 and after it on c40b312, with `make yardstick` run beside each. The times below are ngspice CPU from the bench's own lines, scaled to the slower machine as CPU times 22 s over the yardstick's CPU (15.8 and 17.9 s around the first run, 17.9 and 18.9 s around the second).

Before, the bench took 1666.6 CPU s here, 36.3 minutes scaled. The ring grid's one deck of 9 runs took 477.2 s, the temperature ends 322.6 and 302.6 s for 7 runs each, the 6 Kvco runs 263.2 s, the 4 check runs 149.8 s, the three model runs and the far-end run 109.0 s and the preset, start-up, pump, PFD and filter runs 41.6 s. From the grid's and the check's decks a short ring run costs about 10 s plus 17.5 s a simulated nanosecond here.

The temperature ends, the drift rule, the temperature check and its far-end run moved to the temperature bench, which makes its own block fits. The grid now runs bands 0, 8 and 15 at preset first, and those runs time the window-edge runs. The bottom edge is timed for 0.7 of the band's preset frequency, as the loop benches' tables are, and the top edge for 0.95 of it, since f rises with vctrl. Before, both edges were timed from the slowest guess of the band at 0.7, so the top runs were 0.4 to 1.0 ns longer than they need, and the edge runs took 11.07 ns in all against 13.79.

The check at tt on c40b312 against cd2aaf9 gave every grid frequency within 0.001% and the fit's error against the check runs 0.335171% against 0.335185%. The lock time moved from 2.232 to 2.228 µs, the Kvco error from 3.75474 to 3.75459%, and the bandwidths (7.809 and 8.115 MHz), the phase margin (63.50°), the window margin (131.9 mV) and the start margin (249.6 ns) stayed the same to the printed digits. The grid's two decks took 473.2 s against 477.2 s here, 9.4 minutes scaled against 10.4, while the unchanged check deck took 193.6 s scaled against 195.6. The bench took 1039.8 CPU s, 20.7 minutes scaled, against the 22.3 minutes that the same runs took inside the old bench.

The bench is still over its 6-minute line. Its 19 short ring runs cost about 18 minutes of the 20.7, and each row needs its runs: 9 for the fit, 4 for model_ring_fit and 6 for model_kvco. The line needs a short ring run of about 10 CPU s on the slower machine, against 49 to 53 s for the check and Kvco runs here. We did not shorten the long band 8 run at preset, which lasts 4.6 ns for the loop benches' divider check, although this bench reads only its fb rise after 1 ns, at 2.11 ns at tt. Cutting it needs a check at ss_hot and ff_cold, where the divider's first rise from its starting state was not measured. We did not try a grid of fewer points either, since the fit's tensor form needs all 9 and the Kvco row already uses 3.75% of its 5%.

## Eight phases a run, and what is left

The short ring runs now read every period of the eight phases in two periods after the wait, instead of the last two of three periods of p0 (the note "Ring fit: the short run of the loaded ring"). At tt the bench took 615.0 CPU s against 894.3 s in the whole run of 16d4288, its 19 ring runs 492 s against 755 s, with the figures of that note. Scaled by the yardstick beside it (20.5 s) that is 11.0 minutes, and by the whole run's (26.5 s) 8.5.

That is the third cut of this bench's run time, after the temperature bench took its runs and the grid's edge runs came to be timed from its preset runs. The 6-minute line is still out of reach with the rows as they stand. The bench needs 19 runs of the loaded ring: 9 for the fit's tensor form (three bands at three control voltages), 4 for model_ring_fit (bands 4 and 12 at two control voltages) and 6 for model_kvco (20 mV either side of each ratio's locked point). Each run costs its operating point (about 5 CPU s here) and at least RING_START and two periods, 0.6 to 1.4 ns at about 20 CPU s a simulated nanosecond, so the 19 runs take at least about 400 CPU s here, 7 minutes scaled, before the model runs (80 s), the block runs (about 50 s) and the divider run's 4.6 ns. A start from a running point instead of the operating point did not help (the same note). Meeting the line needs a fit form of fewer points or a cheaper loaded ring, and either changes what a row measures.
