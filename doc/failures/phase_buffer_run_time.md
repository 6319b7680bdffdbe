# phase_buffer bench: run time

The phase_buffer deck runs one 7.5 ns transient for delay, duty, power and power-down, and then 36 runs of 1 ns for the mismatch estimate, one for the base and one for each device's threshold step. On cd2aaf9 at tt it took 31.2 seconds of wall time on one thread, with the yardstick at 17.8 s before the deck benches and 18.2 s after them.

Each threshold-step run measures the third rise and fall, which end by about 680 ps, so the runs now end at 750 ps. The step and tolerances are unchanged, so the runs give the same points up to their end. The deck at tt on 3bb47ea gave every figure unchanged to the printed digit, spacing_sigma_ps 0.269052 and duty_sigma_pct 0.1306 among them. It took 35.0 seconds on the loaded machine, against 31.2, so the load hid the saving in that run. A second run took 37.9 seconds with the yardstick at 19.7 s before the deck benches and 20.0 s after them, about 0.7 minutes on the slower machine, as before the cut. The 7.5 ns first run and the 36 operating points seem to set the deck's time, which we did not measure apart.
