# pfd: reset delay inverted the reset

The first pfd drove its delay resistor from an inverter after the reset NAND and restored the edge with two more inverters. With three inversions the delayed reset was the complement of the reset, so it held both latches cleared and the bench saw no up or dn pulse at all.

The resistor is now driven by the reset NAND itself, followed by two inverters.
