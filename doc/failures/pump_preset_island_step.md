# Step bench: the pump's operating point at ff_cold on the tuning plan

The step bench measures the pump at all 32 trim codes with vctrl held at the lock voltage, one operating point a code. In the whole run of 8211740 at ff_cold, with vctrl at 0.393 V, the operating points from trim code 16 on found no solution. ngspice reported a singular matrix on the pump's preb node and on the inner node of a preset gate device, then gmin and source stepping failed with trouble at the bias's start-up node. The model bench's same deck at vctrl 0.370 V converged. So the step rows have no figure at ff_cold in that run.

The preset island (the divider's middle node and the two divider ends behind the open header and footer) had no level while preset was released. Its only paths were the off currents of the 48-fin header, the 32-fin footer and the open switch pair, so its voltage was set by leakage alone and the operating point could lose it. A clamp to a rail would have put the whole vctrl across the open switch pair and leaked from the filter.

The fix is a one-fin keeper pair from the island to vdum, on while preset is released. The dummy buffer holds vdum at vctrl's level, so the island now has a level, the open switch pair sees only the buffer's offset, and the island's leakage goes into vdum instead of the filter. The keeper is off during preset, so the preset voltage is as it was. The failing deck of the whole run, run again with the keeper, found every operating point (8 CPU seconds against 38). `make characterise` was run again at all five points with its ring runs reused, and the tables moved by one trim code on bands 6 to 9 at N = 12.

The pfd bench failed in the same run at tt and ss_hot for another reason. Its check that the load pump moves vctrl both ways asked for 5 mV, and the pump at 13.6 µA moves it by about 2 to 4 mV. The check now asks for 1 mV, which a dead or reversed pump still fails.
