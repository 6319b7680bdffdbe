# Loop filter: the resistor and the pump give too much jitter through Kvco

The noise bench in the whole run of 16d4288 (an estimate from the schematics) puts the filter resistor at 1.51, 1.61 and 1.30 ps and the pump with its bias and cp_buffer at 1.06, 1.14 and 0.93 ps at tt, ss_hot and ff_cold, 1.9, 2.0 and 1.6 ps together. The architecture's budget (Spacing, duty cycle, jitter and power budgets) gives these sources 1.2 ps together.

## Cause

Both reach the ring as a voltage at vctrl, which the ring sees through Kvco. The wide fine range of the tuning plan raised Kvco about 3.7 times, and the pump came down to 15.3 µA at trim code 16 (pump characterisation at tt) to hold the loop gain, so the filter kept its 12.55 kΩ. For a fixed loop gain and crossover the resistor's part goes as the square root of R, and the pump's own device noise as one over the square root of its current.

## Change

We cut R to a quarter and raised the pump's output current four times, so Icp times R stays close to what the trim table was centred on. The pump's output mirrors carry the factor at their old current density: MNU 64 fins, MPCD 128, MUP 512 and MDN 256, with the steering switches at 32 fins. The trim DAC and its reference unit are as before, so the trim steps keep their ratios. The filter is 2.95 kΩ, 24 pF and 0.24 pF. C1 grew less than four times so that the zero comes 1.6 times faster, for the settling tail (note "Settling run: the loop still drifts at ss_hot after the hold"). C1/C2 went from 30 to 100, which gives back most of the phase margin that the faster zero costs. R sits at 2.95 kΩ rather than 3.14 kΩ because the faster zero alone lifts the exact crossover by about 4%.

## Loop figures before any transistor run

With model.loop_figures, the pump current of the characterisation at each trim times 4, and the Kvco that gives the crossover of the README's model table on the old filter, the exact crossover and phase margin come out as below (an estimate from the model's loop gain, not a run). The RC columns hold tt's pump and Kvco with R and C both at 0.8 and at 1.2.

| Landing | Old filter | New filter |
|---|---|---|
| tt, N = 12, 14, 16 | 7.81 to 8.11 MHz, 63.3 to 63.6° | 7.81 to 8.11 MHz, 65.9 to 66.2° |
| tt at R and C 0.8 | 6.56 to 6.80 MHz, 60.9 to 61.1° | 6.77 to 7.00 MHz, 56.2 to 56.8° |
| tt at R and C 1.2 | 9.03 to 9.37 MHz, 59.6 to 60.2° | 9.13 to 9.49 MHz, 69.9° |
| ss_hot, N = 12, 14, 16 | 7.82 to 7.94 MHz, 62.2 to 62.4° | 7.85 to 7.97 MHz, 69.8 to 69.9° |
| ff_cold, N = 12, 14, 16 | 7.72 to 8.09 MHz, 61.7 to 61.8° | 7.87 to 8.22 MHz, 58.6 to 59.2° |

Over every landing of the trim record (the corners and both crossings, half a step plus one count either side) the same scaling gives 7.12 to 8.73 MHz with at least 57.1° of phase margin, against 6.93 to 8.62 MHz and 61.1° today. The trim table was not generated again. Its generator takes the filter from its own constants and the pump currents from the characterisation, and both must change together at the next `make characterise`, which we did not run.

## Runs

The pump bench at tt on 88340f5 (schematic) met its row. The dummy node stays within 6.71 mV of vctrl, against 10 mV and 2.59 mV before, since cp_buffer now holds four times the steered current. The pump gives 61.15 µA up and 59.60 µA down at code 16, 3.99 times the characterisation's 15.32 µA up, with the trim from 0.694 to 1.418 times nominal in steps of 1.65 to 2.80%. The preset settles in 230.7 ns.

The model bench at tt on 88340f5 met every row, with the crossover at 7.80 to 8.10 MHz, 66.1° of phase margin and lock in 1.98 µs (7.81 to 8.11 MHz, 63.5° and 2.22 µs in the whole run of 16d4288). The preset, though, took 346.6 ns from pd release to come within 5 mV, against 262 ns before, which leaves 165.4 ns of the start wait at tt and would leave next to nothing at ss_hot, where it took 382 ns before. C1 at 24 pF behind 2.95 kΩ takes more charge, and the preset's 1.4 kΩ or so of source resistance is now a third of the filter's R, so more of C1's charging error shows on vctrl. On a649c3b the divider is 1k over 1k with its header (96 fins), footer (64 fins) and transmission gate (32 fins each side) doubled, so the divider's drops and its midpoint stay as they were. It draws 350 µA while preset is set, against 175 µA. The pump bench at tt on a649c3b gives the same currents and a dummy error of 6.71 mV, and its own preset settling from 230.7 to 145.6 ns.

The model bench at tt on a649c3b met every row. The preset voltage is 351.3 mV as before, and the preset now settles in 241.7 ns, which leaves 270.3 ns of the start wait (249.6 ns in the whole run of 16d4288). The controller picks bands 4, 7 and 9 with trims 2, 4 and 5 as before, and the loop locks at 368.1, 341.8 and 356.7 mV in 1.96 to 1.97 µs, with the crossover at 7.80, 8.10 and 7.83 MHz and 66.1 to 66.3° of phase margin (the model's figures).
