# Leaf schematics: vector instances that netlisted as the wrong element

When we redrew the leaves, the first vector instances were named like their old single devices, for example `name=MR[2:1]` on the project's FinFET symbol. The symbol's format puts its `N` prefix in front of the first element only, so xschem wrote `NMR[2]` followed by `MR[1]`. ngspice reads a line starting with M as a plain MOSFET card and one starting with X as a subcircuit call, so the units after the first would have left the kit's BSIM-CMG devices. The netlist comparison caught it, because it does not read M elements and an X line never compares equal to the N device it replaced.

Every vector instance on a FinFET symbol now has a name that starts with N itself (`name=NMR[2:1]`). The first element comes out with a doubled prefix (`NNMR[2]`), which ngspice takes, and a bench that names devices must use it (the phase_buffer bench's mismatch list does).

xschem's stock supply symbols (devices/vdd.sym and devices/gnd.sym) add `.GLOBAL vdd` and `.GLOBAL vss` to the leaf netlist, which would join every instance's rails. The leaves use plain net labels for the rails, and the comparison reports any global net.
