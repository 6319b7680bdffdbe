# Step bench: the whole-macro run holds it over its line

The step bench's line is 20 CPU minutes a corner on the slower machine, and it takes 27 to 32 there. We ran its ring fit at tt by hand on cd2aaf9 on a machine shared with other simulations, with the yardstick at 22.2 s before and 18.3 s after. The band-choice deck took 264 CPU seconds, the secant run 48 s and the 4.6 ns lock run 112 s. Open-loop slices of the whole macro from that fit's snapshot, 4.5 ns each with cp_en and the reference held low, then gave the cost of a simulated nanosecond.

At the bench's largest step of 2 ps the slice took 2,283 points and 108 CPU seconds, 24 s a nanosecond. At 4 ps it took 1,590 points but still 95 s, since each point needed more iterations, a cut of 12%. Its first feedback rise came 0.76 ps later and its ph0 edges about 1 ps later by 4.4 ns. The ring's period over the last four cycles read 249.93 ps against 249.87 ps, a drift of about 1 ps a reference cycle against the fit's lock voltage, which the 5 locked cycles would carry into the static phase error and the model agreement. We did not keep it and did not run the whole bench with it.

We also weighed pausing after the macro's first feedback rise instead of the second, which would save one feedback period, 4 ns of the 48. In the 2 ps slice the macro's ring period rose from 249.5 ps at 1 ns to 249.9 ps at 4.4 ns, while the fit's feedback period gives 249.98 ps. A reference placed from the first rise would then meet the feedback about 3 ps early, against under 1 ps from the second rise. That is an estimate from the slice, not a run, and it would move the static phase error by about a third of its margin, so we left the pause as it was.

No cut of the step bench was kept. Its whole-macro run simulates about 48 ns at 24 CPU seconds a nanosecond on the schematic, of which the 10 reference cycles that the rows need are 40 ns, so the bench can only reach its line with a cheaper ring fit and a cheaper nanosecond. The ring fit decks cost about as much a nanosecond as the whole macro, which runs on KLU while they run on the default solver.
