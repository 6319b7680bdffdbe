# Divider bench: run time

The divider bench runs the tap buffer into the divider in six transients, N = 12, 14 and 16 at their nominal rates and at 7 GHz. Each ran 8.5 fb periods and checked the periods after the third. On cd2aaf9 at tt the bench took 248.7 ngspice CPU seconds, with the yardstick at 16.1 s before it and 17.8 s after the next bench, so about 5.4 minutes on the slower machine.

In that run's waveforms the supply ramp gives one short fb period and from the second fb edge on every period holds N clock edges, with slip edges equal to four digits from period to period in all six cases. So the bench now drops only the short period and checks the two or three whole periods after it, and each run lasts 4.5 fb periods and 4 clock periods. The bench at tt on 7397653 gave count_error 0, slip_distance_min 0.185854 and slip_distance_max 0.314728 as before, slip edges in ring cycles within 0.0001 of the old ones (2.988, 3.016, 2.986, 3.019, 2.985 and 5.021), power_uw 9.584 against 9.582, tap_power_uw 6.280 against 6.279 and the same tap mismatch. It took 173.3 CPU seconds. The yardstick rose from 16.1 to 21.1 s over that chain of runs, so the machine's load moved the figure, and scaled by their mean it is about 3.4 minutes on the slower machine. At ff_cold the shortened bench also gave count_error 0, slip distances of 0.1865 to 0.3139 reference periods and slip edges of 2.990 to 5.013 ring cycles, in 142.1 CPU seconds. We did not run the old bench at ff_cold to compare.

A maximum step of 5 ps in place of 2 ps stopped the N = 16 run at 0.66 ns with "timestep too small" on the ring-like input node, so the step stays at 2 ps. The deck itself costs little outside the transient: the N = 16 deck cut to 0.2 ns took 0.5 CPU seconds.
