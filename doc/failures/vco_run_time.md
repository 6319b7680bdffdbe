# vco bench: run time

The vco bench is one transient of the ring with its buffers, tap buffers, divider and bias, every band ramped over the control window, after a DC deck of about 10 CPU seconds. We ran it by hand at tt on cd2aaf9 (`python3 benches/vco.py --corner tt`, schematic netlists) on a machine shared with other simulations. The transient covered 45.6 ns and the bench took 813 CPU seconds, 17.1 minutes on the slower machine by the yardstick runs beside it (14.0 s before and 20.9 s after). 98.5% of its 22,993 time points sat at the 2 ps step limit, so the cost follows the simulated time over the step. Of the 45.6 ns, band 15's first hold of 48 ring cycles took 7.7 ns and the last band's tail of 26 cycles 4.4 ns, both there for the divider check alone.

We kept two cuts. The fb edges now count from 12 ring cycles into the first band, by when the divider has ramped up and joined its legal cycle, in place of after the first fb edge. The first hold is then 33.8 cycles and the last tail 22.8, each one fb period at a corner 30% slower than the tt guesses plus the divider's delay. Each band switch also holds one cycle in place of 1.5. The transient now covers 40.7 ns at tt. pd and the band pins are driven straight from their sources in place of through 1k, as the ring fits already do.

The checks ran by hand at tt, each against the run before it. With pd and the band pins straight and a 3 ps step, the figures against cd2aaf9 were tuning_low 1.6164 against 1.6186 GHz, tuning_high 6.1739 against 6.1830 GHz, band_overlap 847.5 against 847.2 MHz, divider_top 0 against 0%, vco_units 22 against 22 and power_4g_mw 0.4970 against 0.4977. The Kvco table moved by 0.11% rms in f (0.50% at worst) and 0.72% rms in Kvco (3.1% at worst, band 12 at the top). The bench took 753 CPU seconds, 12.6 minutes scaled (yardstick 23.5 and 20.2 s). At the same 3 ps step the shorter holds and tail then gave 1.6172 GHz, 6.1730 GHz, 846.8 MHz, 0%, 22 and 0.4946 mW, with the Kvco table within 0.15% rms in f and 1.0% rms in Kvco (2.8% at worst), in 696 CPU seconds, 11.9 minutes scaled (yardstick 18.8 and 24.1 s). The yardstick moved by up to 50% within a pair of runs, so these scaled times carry that much doubt.

The step could not grow. At 4 ps at tt the run stopped with "timestep too small", first on pd through its 1k, and with pd and the band pins straight on the bias's start-up node xbias.su within 0.8 ns, with the trapezoidal rule, with xmu = 0.45 and with Gear's method. At 3 ps the same stop came at ff_cold after 0.33 ns, though tt ran through. So the step stays at 2 ps, and the pins driven straight were checked only with the 3 ps step.

The final form, at 2 ps with the shorter holds and tail and the pins straight, ran once by hand at ff_cold, where the bench costs most. It gave tuning_low 1.5994 GHz, tuning_high 7.1788 GHz, band_overlap 1102.5 MHz, divider_top 0%, vco_units 21 and power_4g_mw 0.6464, against 1.603, 7.181, 1101.6, 0 and 21 in the README's results, in 949 CPU seconds over 20,571 time points, 18.3 minutes scaled (yardstick 19.6 and 18.5 s). At tt the final form gave 1.6172 GHz, 6.1826 GHz, 850.2 MHz, 0%, 22 and 0.4983 mW in 1012 CPU seconds over 20,571 time points, 17.4 minutes scaled (yardstick 20.4 and 22.3 s). That is 10.5% fewer time points than cd2aaf9 but no less scaled time, since the shared machine slowed the bench more than the yardstick. The bench stays far over its line of 5 minutes. Reaching the line needs a larger step, which the bias's start-up node stops, or fewer cycles a band, which the Kvco table's shape needs. A run started from a snapshot of the running ring and settled bias, as the ring fits start, might pass the start-up node at 3 to 4 ps, but we did not try it.

The whole run of 21e505e then stopped the vco bench at ss_hot with "band 8: only 3 ring cycles on its ramp", where the bench asks for at least 4. The ring there runs well below the tt guesses that time each segment, so a band switch held for one cycle in place of 1.5 leaves band 8 too few whole cycles on its ramp. Neither ss_hot run had been made by hand. We took the bench back to its form of cd2aaf9, which met its rows at all three corners in the whole runs before, and the cuts above wait for a schedule timed from each corner's own slowest band. Such a schedule would also let the first hold and the last tail shrink safely, since they too are sized from the tt guesses with a 30% allowance.
