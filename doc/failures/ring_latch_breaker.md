# ring_stage: first latch breakers

Our first breaker put a series stack of two NMOS on each ring output, one gated by outp and one by outn, so that a stage with both outputs high pulls them down. It had to sink the full starving current of band 15 at node levels near vdd/2, where its own gates sit. With 16 lvt fins a device the ring_start deck at tt still held band 15 for 2 ns, with the high nodes pulled only to 0.51 V. With 32 lvt fins band 15 started, but band 0 at ff_cold and the top of the window ran with a period of 475 ps against 362 ps without the stack, because the stack conducts at every crossing and its gates load the ring. With the device gated by its own node on top of each stack (16 fins, tt, band 15), the 10 mV split closed and the stage stayed balanced. We dropped the common-mode stack.

The breaker we kept senses the latch at the stage inputs and kicks outp of that stage with a PMOS whose gate is driven nearly to vss, so it needs no pull at weak gate levels. Its first form had a PMOS pull-up on the detect node and no leak on the stack nodes. With it the operating point of the ring_start deck at ff_cold and at slow and cold, and of the vco bench at tt, failed to converge, and the node voltages ended as NaN. We did not find the device that first gave NaN. Each stack node floats when both of its devices are off, and the stacks alone, without the pull-up, converged in the one ff_cold deck we tried. A 40k resistor pull-up and a 1M leak from each stack node to vss gave operating points at tt, ss_hot, ff_cold and both crossings in the ring_start deck, and in the vco bench at its three corners and at slow and cold.
