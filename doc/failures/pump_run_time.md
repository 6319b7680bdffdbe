# Pump bench: run time

The pump bench runs a static deck for the trim law and the preset, and a switching deck with fifteen copies of the bias, pump, dummy buffer and filter, one for each of three trim codes and five window points. On cd2aaf9 at tt the bench took 136.3 ngspice CPU seconds, of which the switching deck took 115.8. The yardstick took 16.1 and 17.8 s before and after it on this shared machine, so that is about 2.9 minutes on the slower machine.

The switching deck ran 12 reference cycles and took the tracking error from the fifth on. The error repeats every two cycles, up and dn leading by turns, from the third cycle on. In that run the worst error over cycles 2 and 3 was 2.606 and 2.590 mV against 2.589 mV over cycles 4 to 11, so the deck now runs 4 cycles and skips 2. The bench at tt on 6c59238 gave dummy_error_mv 2.590 against 2.589 (limit 10 mV), the worst code still 16, and every other printed figure within 0.02 mV or unchanged. It took 83.1 CPU seconds, with the switching deck at 64.5, beside a yardstick of 16.1 s, so about 1.9 minutes on the slower machine.

We did not try a larger time step in the switching deck. The static deck, at 19 to 20 seconds, is left as it was.
