# Temperature bench: run time a corner against its line

The temperature bench holds the drift rule's runs at -40 and 125 °C, the temperature check and its far-end model run, which the model bench ran before. We ran it at tt by hand (`python3 benches/temperature.py --corner tt`) on c40b312 on the shared 8-core machine, with `make yardstick` beside it (18.9 and 19.0 s). The times below are ngspice CPU from the bench's own lines, scaled to the slower machine as CPU times 22 s over the yardstick's CPU.

Every figure agrees with the model bench's on cd2aaf9 at tt to the printed digits or within 0.001%. The rule margin is 4.0334% (drift 5.10958%, fine range 19.3218%), the window margin at the far end 74.6947 mV against 74.6948, the bandwidths 6.95133 and 9.40939 MHz against 6.95128 and 9.40933, the phase margin 62.223° against 62.2231°, and the far-end run ends locked at 425.308 mV in both.

The bench took 1238.2 CPU s, 24.0 minutes scaled, against its 4-minute line. Inside the old model bench the same end runs and the far-end run took 13.9 minutes scaled (625.2 and 14.2 s at a yardstick of 15.8 and 17.9 s). Here the 14 end runs took 678.0 s (13.1 minutes scaled), the grid's 9 runs 499.3 s (9.7 minutes), the preset, start-up, pump, PFD and filter runs 47.6 s and the far-end run 12.7 s. The bench makes its own fit, since benches share no results, so the split adds the grid's 9.7 minutes to the whole run.

We did not cut the end runs. The drift rule reads all seven points at each end, and the runs are already timed from the fit, at 0.85 of its frequency, to cover a drift of up to 10%. Timing them at 0.9 would save about 0.06 ns of the 1.4 to 2.4 ns of each run. At ss_hot and ff_cold the end at the corner's own temperature takes band 8's window-edge runs from the grid, so 12 end runs are made there. The line needs a short ring run of about 10 CPU s on the slower machine, against about 50 s here, and a cheaper corner fit. A fit of five runs (bands 0, 8 and 15 at preset and band 8 at both edges, as the loop benches' band choice has it) would need a fit form other than the model's 9-term one and a check of the temperature rows against it, which we did not run.
