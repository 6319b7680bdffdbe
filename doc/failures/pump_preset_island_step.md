# Step bench: the pump's operating point at ff_cold on the tuning plan

The step bench measures the pump at all 32 trim codes with vctrl held at the lock voltage, one operating point a code. In the whole run of 8211740 at ff_cold, with vctrl at 0.393 V, the operating points from trim code 16 on found no solution. ngspice reported a singular matrix on the pump's preb node and on the inner node of a preset gate device, then gmin and source stepping failed with trouble at the bias's start-up node. The model bench's same deck at vctrl 0.370 V converged. So the step rows have no figure at ff_cold in that run.

The preset island (the preset gate and the nodes between its devices) is left without a level while preset is released, because a clamp to a rail would put the whole vctrl across the open gate and leak from the filter. The mend is a level that follows vctrl, or a keeper that ties the island to vctrl itself while preset is low. It is not built yet, and the pump's tables would need characterising again after it.

The pfd bench failed in the same run at tt and ss_hot for another reason. Its check that the load pump moves vctrl both ways asked for 5 mV, and the pump at 13.6 µA moves it by about 2 to 4 mV. The check now asks for 1 mV, which a dead or reversed pump still fails.
