# Step bench: the pump's operating point at ff_cold on the tuning plan

The step bench measures the pump at all 32 trim codes with vctrl held at the lock voltage, one operating point a code. In the whole run of 8211740 at ff_cold, with vctrl at 0.393 V, the operating points from trim code 16 on found no solution. ngspice reported a singular matrix on the pump's preb node and on the inner node of a preset gate device, then gmin and source stepping failed with trouble at the bias's start-up node. The model bench's same deck at vctrl 0.370 V converged. So the step rows have no figure at ff_cold in that run.

The preset island (the divider's middle node and the two divider ends behind the open header and footer) had no level while preset was released. Its only paths were the off currents of the 48-fin header, the 32-fin footer and the open switch pair, so its voltage was set by leakage alone and the operating point could lose it. A clamp to a rail would have put the whole vctrl across the open switch pair and leaked from the filter.

The fix is a one-fin, 40 nm keeper pair from the island to vdum, on while preset is released. The dummy buffer holds vdum at vctrl's level, so the island now has a level, the open switch pair sees only the buffer's offset, and the island's leakage goes into vdum instead of the filter. The keeper is off during preset, so the preset voltage is as it was. The failing deck of the whole run, run again with the keeper, found every operating point (8 CPU seconds against 38). `make characterise` was run again at all five points with its ring runs reused, and the tables moved by one trim code on bands 6 to 9 at N = 12.

The first keeper, 20 nm long, passed that deck, but in the next whole run (71040cb) the pump bench's run from power-down at ff_cold stopped with "timestep too small" on pd 190 ps after the release, just as the bias started. A copy of the deck without the keeper ran, so did one with the keeper 40 nm long, and one on Gear's method with either keeper, while the model bench's start-up deck with the 40 nm keeper then stalled the same way on the bias's start-up node at tt. The bias's start-up snaps in a few picoseconds and the trapezoidal rule rings on it, so the keeper only moved where it tripped. Both start-up runs from power-down (the pump bench's and the model bench's) now use Gear's method, and the keeper is 40 nm long, which also keeps it weak. The pump bench then ran at the three corners and at both crossings with R and C at both ends, and the model bench's start-up, pump and PFD runs ran at the three corners and the crossing cases.

The pfd bench failed in the same run at tt and ss_hot for another reason. Its check that the load pump moves vctrl both ways asked for 5 mV, and the pump at 13.6 µA moves it by about 2 to 4 mV. The check now asks for 1 mV, which a dead or reversed pump still fails.
