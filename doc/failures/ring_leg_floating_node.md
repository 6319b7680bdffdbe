# ring_stage: band leg nodes without a level

Each switched leg of the ring has a node between its starving device and its band switch (kpa, kna, kpb and knb). With the switch open that node is held only through the starving device, and at SS, 0.665 V, -40 °C the operating point of the ring_start bench (R and C +20%) and of band 1 at 0.43 V (R and C -20%) failed with a singular matrix on kpa and kpb, then gmin and source stepping failed. The BSIM-CMG devices come in through OSDI and get no gmin from ngspice, so a node whose devices are all off at some Newton iterate has no conductance at all.

Every leg now has a minimum keeper (one fin, l=20n) that ties the node to its rail while the leg's switch is open. The p keeper is gated by the bit and the n keeper by its complement, so both are off while the leg conducts. Both runs now converge. The keepers' drains add capacitance to the rail node of every conducting leg, which raises the loaded ring's frequency at tt by up to 0.39% at band 15 and by about 0.2% at band 8, and leaves band 0 unchanged.
