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

## On the lost branch

The change above first stood on a branch that was lost, and it was drawn again from this note. On top of it the branch had the bias filter of the note "vi_stage: bias noise sets the random jitter". A run of `signoff run` on that branch, beside other runs on this machine, gave these figures against the whole run of a03ab5c on the main line (schematic).

| Figure | tt | ss_hot | ff_cold | Main line, a03ab5c |
|---|---|---|---|---|
| step.model_error_pct (model_agreement, at most 20%) | 24.06 | 10.59 | 46.79 | 0.97, 1.40, 0.83 |
| step.spur_dbc (reference_spur, at most -32 dBc) | -41.5 | -47.7 | -35.7 | -73.0, -78.1, -72.0 |
| step.static_phase_error_ps (stretch, at most 10 ps) | 14.66 | 5.57 | 28.53 | -1.44, -2.68, -0.27 |
| settle.hold_shift_ps (settle_hold, at most 1 ps) | 0.31 | 1.36 | 0.73 | 1.78, 2.08, 0.02 |
| model phase margin, worst of N = 12, 14, 16 | 66.07° | 69.89° | 58.78° | 63.5°, 62.2°, 61.9° |
| temperature.phase_margin_deg | 65.09° | 68.99° | 58.07° | 62.2°, 59.9°, 61.7° |
| noise, pump and filter resistor at ss_hot, worst N | | 0.56 and 0.80 ps | | 1.14 and 1.61 ps |

The noise and the settling tail came out as planned. The step bench failed model_agreement at tt and ff_cold, but the bias filter alone on the main line's loop filter fails it the same way (28.45 and 50.93%, with static offsets of 14.85 and 28.48 ps, note "vi_stage: bias noise sets the random jitter"), so that failure is the bias filter's. The loop change's own mark on the step run is the ripple at vctrl. At tt the spur is -41.5 dBc against -51.1 dBc with the bias filter alone, and in the whole-macro transient vctrl jumps by 1 to 4 mV at each reference edge. The pump's current went up four times while C2 went down from 0.30 to 0.24 pF, so each pump pulse moves vctrl about five times as far, and the pole of R and C2 moved from about 42 MHz to about 225 MHz, where it filters the pulses far less. The step bench was not run with this loop change and the first vi_stage, so the change has no clean step figure yet, and it stays off the main line until it has one.

A larger C2 brings the pulses back down but costs phase margin. With the characterisation below and the trim table's generator (every landing of its record, at the corners and both crossings), the worst phase margin falls from 56.9° at C2 = 0.24 pF to 55.2° at 0.6 pF, 54.3° at 0.8 pF and 52.6° at 1.2 pF, and the temperature bench's far-end margin at ff_cold (58.07° at 0.24 pF) would fall by about as much, below 55° for 0.6 pF. So R, C1, C2 and the pump have to be chosen again together, with the spur, settle_hold and the phase margin at both RC corners and at the far temperature end. The next attempt should keep R·C2 near its old 3.8 ns (C2 near 1.2 pF at 2.95 kΩ) and find the phase margin elsewhere, for example in a zero less far below the crossover than the 1.6 times faster one here.

The characterisation (`scripts/characterise.py` at the five points and the vco bench at tt) ran on that branch with the filter constants of the trim table's generator set to 2.95 kΩ, 24 pF and 0.24 pF. The pump gave 42.40 µA at code 0 at tt against 10.62 µA, and the new table moved most trims down by one code. None of it is on the main line.

## On the main line

The filter above, with the pump's mirrors at four times and the preset divider at 1k over 1k, is on the main line with C2 kept at 0.24 pF, the characterisation and the trim table made again on it (1840b95). The step bench's failure and most of the ripple came from the bias filter's static offset, which the step run's hold of the filtered line removed (note "vi_stage: bias noise sets the random jitter"). With the offset gone the pump's pulses cancel each cycle, and C2 did not need to grow. The whole run of 1840b95 (`signoff run` on the schematics) gave these figures.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step.model_error_pct (model_agreement, at most 20%) | 6.11 | 5.45 | 8.06 |
| step.spur_dbc (reference_spur, at most -32 dBc) | -73.1 | -67.5 | -69.1 |
| step.static_phase_error_ps (stretch, at most 10 ps) | -1.41 | -3.19 | -0.87 |
| settle.hold_shift_ps (settle_hold, at most 1 ps) | 1.02 | 0.39 | 0.24 |
| model phase margin, worst of N = 12, 14, 16 | 66.03° | 69.83° | 59.03° |
| temperature.phase_margin_deg | 65.25° | 69.03° | 57.93° |
| noise, pump and filter resistor, N = 12 | 0.54 and 0.78 ps | 0.56 and 0.82 ps | 0.49 and 0.67 ps |

So the pump, cp_buffer and the filter resistor give 0.95, 0.99 and 0.83 ps together, within their 1.2 ps line. The pump bench's dummy_tracking row is met with less room than before, 6.69, 6.85 and 9.78 mV against 10 mV (2.59, 3.43 and 2.97 mV in the whole run of a03ab5c), since cp_buffer now holds vdum against four times the steered current. It is worst at ff_cold, and it is the first row to watch if the pump's current rises again. The trim table's record puts the worst phase margin over every landing at the corners and both crossings at 56.83°, at the slow and cold crossing.

We then tried C1 alone for the settling tail at tt (note "Settling run: the loop still drifts at ss_hot after the hold"). At 23 pF the table's worst margin fell to 55.87°, the model bench at ff_cold gave 58.20° and the temperature bench at ff_cold 57.07° (`signoff sim` on 623a747, beside other runs). At 22 pF the table's worst margin fell to 54.94°, below 55°, so it was not run. C1 stays at 24 pF.
