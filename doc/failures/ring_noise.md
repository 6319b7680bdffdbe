# Ring: its own phase noise at ss_hot

The kept drawing (attempt 4, with the detect stacks of attempt 1 and the fits' wait of 0.45 ns) is on the main line, over the bias filter of the note "vi_stage: bias noise sets the random jitter" and the loop filter of the note "Loop filter: the resistor and the pump give too much jitter through Kvco". The commits named below are those of the lost branch it first stood on. The characterisation and the trim table were made again on it (1840b95). In the whole run of 1840b95 (`signoff run` on the schematics) the noise bench gives the ring's own devices 1.50, 1.88 and 1.30 ps at tt, ss_hot and ff_cold (worst N = 12), against 2 ps, with the free-running ring at -87.8, -86.0 and -89.1 dBc/Hz at 1 MHz, 1.73, 1.42 and 2.30 mW and a figure of merit of 154.9, 154.1 and 155.0 dB at N = 12.

The ring's own devices have a 2 ps line in the jitter budget (architecture, Spacing, duty cycle, jitter and power budgets). The noise bench gave them 1.6 to 2.1 ps at tt and ff_cold but 3.5 to 3.9 ps at ss_hot, where the free-running ring at 1 MHz was -77.6 dBc/Hz at N = 16 against about -84 for the budget. Every figure in this note is an estimate of the noise bench on the schematics.

## Cause

The latch breaker made most of it. Its detect stacks, two rvt devices of 4 fins at 20 nm in series on each side, conducted at every crossing of the stage's inputs at ss_hot, where inp and inn both sit near 0.3 V. They pulled detect from 0.65 V down to 0.44 V there, and the lvt kick device of 16 fins, whose gate is detect, then had a gm of 53 and 307 µS at those two points of the cycle against 2 to 4 µS elsewhere. Through that gm the stacks' noise and the 40 kΩ pull-up's thermal noise went into outp, at the points of the cycle where the ISF is largest.

We found it by hand, outside CI, from the noise bench's own ss_hot run in the timing run of a03ab5c, whose ring stage is the one drawn before this note. A script replayed the bench's fit and ISF runs from that run's files, so no ring run was repeated, and reran the bench's stage decks with a summary point for each frequency (`noise v(sense) vhold_inp dec 10 1k 1g 1`), which makes ngspice keep each device's part of the output noise. Each device's part of the free-running ring's S_φ at 1 MHz was then formed as the bench forms the whole: its white floor at each of the 8 frozen points weighted by the ISF there squared, and its flicker excess through the ISF's mean. The parts add up to the bench's own figure within 0.4 dB.

| Share of the ring's S_φ at 1 MHz | ss_hot, N = 16 | ss_hot, N = 12 | tt, N = 16 |
|---|---|---|---|
| Detect stacks | 51% | 36% | about 1% |
| Detect pull-up, 40 kΩ | 20% | 15% | under 1% |
| Kick device | 1.3% | under 1% | under 1% |
| Starving units and their band legs | about 20% | about 35% | about 75% |
| Cross-coupled pair | 2.7% | 4.9% | 9.7% |

Almost all of it is white noise. At tt the stacks stay off at the crossings and the starving units give most of the noise, as a starved ring should. With the kick's gate tied to vdd in the same stage decks, the ring at ss_hot, N = 16 came to -83.5 dBc/Hz, and with the stacks at 80 nm to the same figure, since detect then stays above 0.59 V at the crossings. These are stage decks on the old ISF, not bench runs.

## Attempts

Each row is `signoff sim signoff/datring.toml noise --corner ss_hot` on the commit named, from a clone of its own, with the bias filter on vi_stage and the new loop filter in place. The ring's jitter is given at N = 12, 14 and 16, and L, the power of the ring with its vi_stage and the figure of merit (FoM = -L + 20 log10(f0/1 MHz) - 10 log10(P/1 mW)) at N = 16. CPU is the user time of `signoff sim`.

| Attempt | Change | Commit | Ring jitter, ps | L at 1 MHz, dBc/Hz | Power, mW | FoM, dB | Bands | CPU |
|---|---|---|---|---|---|---|---|---|
| 0 | as drawn before | 263a7ca | 3.61, 3.51, 3.46 | -77.6 | 0.449 | 153.1 | 6, 9, 12 | 695 s |
| 1 | detect stacks at 80 nm | c4f7ebd | 2.27, 1.94, 1.89 | -83.1 | 0.448 | 158.7 | 6, 9, 13 | 685 s |
| 2 | attempt 1 with twice the fins in every unit that carries the ring's current | 60b697e | no figure, the fit failed | | | | | 108 s |
| 3 | attempt 1 with 1.5 times the fins in those units | 6e22e25 | no figure, the fit failed | | | | | 98 s |
| 4 | attempt 3 with the ring fits waiting 0.45 ns | c86500c | 1.99, 1.67, 1.40 | -85.6 | 0.584 | 160.0 | 5, 8, 11 | 739 s |

Attempt 0 gives 7.28 ps of random jitter in all at ss_hot (N = 12), of which vi_stage and its bias give 6.25. Its free-running ring reads -80.2, -78.9 and -77.6 dBc/Hz at N = 12, 14 and 16, and the figure of merit 153.9, 153.6 and 153.1 dB. The ring with its vi_stage draws only 0.38 to 0.45 mW at ss_hot.

Attempt 1 keeps the stacks' rvt flavour and fins and draws them at 80 nm. Detect then stays near vdd at the crossings, and still falls to 0.14 V or less when a stage latches (operating points of one stack under its 40 kΩ with both inputs at vdd, at SS 0.665 V 125 and -40 °C, TT 0.7 V 25 °C, FF 0.735 V -40 °C and FF 0.665 V 125 °C, against 0.07 V or less at 20 nm), so the kick still turns fully on. The ring_start bench at ff_cold on c4f7ebd lost 0.30 cycles (at most 1), with band 15 the worse. The ring's own jitter fell by 4.0 to 5.3 dB at every ratio, the figure of merit rose by 4 to 5.5 dB, and the power did not move. N = 12 still misses the 2 ps line by 0.27 ps. Its free-running ring reads -84.3 dBc/Hz at 3 GHz, about as good as N = 16's at 4 GHz, but the same phase is more time at the longer period. Random jitter in all fell to 6.84 ps (N = 16). The noise bench at tt on c4f7ebd (790 s) gave the ring 1.92, 1.72 and 1.67 ps at N = 12, 14 and 16, within the 2 ps line, with -86.0, -85.2 and -84.3 dBc/Hz at 1 MHz, 0.46 to 0.54 mW and a figure of merit of 158.9 to 159.1 dB, and 6.44 ps of random jitter in all.

Attempt 2 doubles the ring's current at the same vbn and vbp by doubling the fins of every unit that carries it, and the node capacitance with it, so that the frequency stays near its bands. The inverter cores went from 4 x 24 to 4 x 48 fins, every starving unit and band switch from 2 to 4 fins at its length, the cross-coupled pair from 2 to 4 fins, and the kick device and its dummy from 16 to 32, so that the pair and the kick keep their strength against the starved inverters. The keepers stay at one fin and the device count does not change. The noise bench failed in its ring fit at ss_hot: band 8's short run at the preset voltage had not settled, its mean period moving from 280.524 to 280.811 ps between the two halves of its held periods, 0.10% against the fit's 0.05%. The same bench at tt failed the same way on band 15 (176.862 to 177.041 ps). In the tt run's data the periods of p0 on band 15 were 175.12, 176.72 and 177.03 ps, each step about a fifth of the one before, so the ring's start from its snapshot lasts a period or two longer at twice the current rather than drifting slowly. A longer wait in the ring fits, 0.3 ns before, should let it pass at some run time in every bench with a ring fit (attempt 4). We did not ease the fit's check. The ring_start bench at ff_cold on 60b697e met its row with 0.46 cycles lost, and there the free-running ring at the top of the window ran at 3.13 GHz on band 0 and 7.68 GHz on band 15, against 2.84 and 7.04 GHz on c4f7ebd, so the node capacitance did not quite follow the current.

Attempt 3 takes the same units to 1.5 times their first fins: cores 4 x 36, starving units and band switches 3 fins, the pair 3 and the kick and its dummy 24. Its fit at ss_hot failed the same way, on band 15 at preset (213.104 to 213.234 ps, 0.06%).

Attempt 4 is attempt 3's drawing, with the ring fits' short runs waiting 0.45 ns instead of 0.3 ns before their held periods (`ring_fit.RING_START`). The fit's check itself is unchanged. The ring's own jitter then meets the 2 ps line at ss_hot at every ratio, with N = 12 only just under it. The free-running ring reads -85.6, -85.5 and -85.6 dBc/Hz at 1 MHz, 1.4 to 2.5 dB below attempt 1, and the ISF's rms fell from 0.036 or 0.037 to between 0.025 and 0.027 rad/fC, since each node now holds more charge. The ring with its vi_stage draws 0.49, 0.54 and 0.58 mW, 27 to 30% more than before, because vi_stage's own part does not grow. The figure of merit is 158.3, 159.1 and 160.0 dB. Random jitter in all is 6.81 ps (N = 12), still set by vi_stage and its bias (6.3 ps). The noise bench at tt on c86500c (854 s) gave the ring 1.57, 1.48 and 1.38 ps at N = 12, 14 and 16 on bands 3, 6 and 8, with -87.9, -86.9 and -86.2 dBc/Hz at 1 MHz, 0.58 to 0.69 mW, a figure of merit of 159.8 to 159.9 dB and 6.62 ps of random jitter in all. At ff_cold on c86500c (971 s) it gave 1.30, 1.28 and 1.17 ps on bands 3, 5 and 7, the same bands as the whole run of a03ab5c, with -89.1, -87.9 and -87.5 dBc/Hz, 0.75 to 0.89 mW, 159.7 to 160.0 dB and 5.99 ps in all. So on attempt 4 the ring's own devices are within 2 ps at all three corners, at most 1.57, 1.99 and 1.30 ps at tt, ss_hot and ff_cold. The branch keeps attempt 4.

## What the attempts do to the bands

Attempt 1 slows the ring by about 1% at ss_hot: N = 12 locks band 6 at 358.0 mV against 349.6 mV before. The longer stacks load each ring node a little more, and the kick no longer helps the rising node at the crossings. At N = 16 the pick moved from band 12 at 340.9 mV to band 13 at 314.8 mV, the neighbour whose lock point lies nearer the window's edge.

Attempt 4 makes the ring faster, since the fixed loads on each node (the phase and tap buffers, the detect stacks and the wires) do not grow with the cores. At ss_hot the picks moved from bands 6, 9 and 13 on attempt 1 to 5, 8 and 11, so the ring gained about one band step. Fewer units then conduct at 4 GHz at every corner, which the vco_units row (at least 19 at every CI corner) watches, and band 0 sits higher at the bottom of the window, which the crossing rows watch at slow and cold. The vco bench at ff_cold on c86500c (949 s of ngspice CPU) met every row there: 20 units at 4 GHz against at least 19 (21 in the whole run of a03ab5c), 1.68 to 7.45 GHz over all bands, 1.16 GHz of band overlap, no divider error at the top, and 0.886 mW for the ring and vi_stage at 4 GHz against 0.645. At ss_hot (859 s) it met every row too, with 24 units at 4 GHz, 1.66 to 5.31 GHz over all bands, 0.61 GHz of overlap and 0.582 mW at 4 GHz. The crossing bench on c86500c (530 s) met every crossing row: band 0 at the bottom of the window at slow and cold runs at 2.474 GHz against at most 2.7 (2.347 in the whole run of a03ab5c), band 15 at the top at fast and hot at 4.882 GHz against at least 4.4 (4.660), and 17 units conduct at 4 GHz at slow and cold against at least 16 (18). The ring_start bench on c86500c met its row at every corner, with 0.43, 0.33 and 0.28 cycles lost at ss_hot, tt and ff_cold.

## What would have to be redone

This section was written on the branch. Since then the characterisation and the trim table were made again, and the mismatch, model, settle, step and vco benches ran on the drawing in the whole run of 1840b95. The README's ring sizing table now gives the drawn fins beside the sizing's result.


A ring change moves every band, so the tuning plan's figures, the characterisation at every corner (`make characterise`, with `make tables`) and the trim table generated from it would all have to follow before the loop's rows mean anything. None of them was redone here. Nor were the mismatch, model, temperature, settle or step benches run on these commits, and the vco, crossing, ring_start and noise benches only where this note says so. On attempt 4 these have to be run again, with the vco bench at tt, which was not run, for the band span and vco_units there.

The README's ring sizing table and the sizing script still describe 24 core fins and 2 starving fins, and the script's bounds (core 12 to 32 fins) now exclude the drawn 36. The device count is unchanged at 1,535 transistors. Every bench with a ring fit spends 0.15 ns more in each short ring run. In the noise bench at ss_hot the fit's five ring runs took 126 s of ngspice CPU on c86500c against 97 to 107 s before, on a machine loaded with other simulations.
