# pfd bench: run time

The pfd deck runs 54 ns of ref and fb edges into the PFD and its pump at steps of up to 2 ps. On cd2aaf9 at tt it took 59 seconds of wall time on one thread, with the yardstick at 17.8 s before the deck benches and 18.2 s after them, so about 1.2 minutes on the slower machine. Between the edges the 2 ps limit sets nearly every step.

At steps of up to 5 ps the deck at tt on a013d39 took 36 seconds and gave width_min_ps 76.61 against 76.19 (at least 60), width_max_ps 76.63 against 76.25 (at most 100), lead_diff_ps 100.31 against 100.47 and lag_diff_ps -99.995 against -99.973 (90 to 110 either way), small_gain 1.0205 against 1.0218 (0.9 to 1.1), complement_skew_ps 1.47 against 1.13 (at most 5) and disabled_peak_mv 0.178 against 0.193 (at most 70). At ss_hot it ran through, but at ff_cold it stopped at 1.14 ns with "timestep too small" on ref, which is driven through 1 kΩ into the PFD's gates, as the settling run's ref did at larger steps (note "Settling run: stopped by the trapezoidal rule at larger steps"). So the deck keeps its 2 ps step, in 52026c7.

We did not try Gear's method here, nor a shorter sequence of cycles, which would change what each figure's cycle follows.
