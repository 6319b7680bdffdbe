# ring_stage: ring stays in the latched state

The ring_start bench sets every stage to outp = outn, high and low in turn from stage to stage, with a 10 mV difference between the outputs of each stage and the starving bias on. At tt the ring stayed there for the whole 2 ns at both band 0 and band 15 with vctrl at the top of the window, so cycles_min reads 0. Started from a differential state, the same deck counts 11 cycles at band 15.

For the common mode the ring is four inverters with no inversion at the crossing, an even loop, so this state is a static latch. Only the cross-coupled pairs oppose it, and they must do so with the pull-up or pull-down of a starved inverter that holds its rail with the full starving current. In prototype runs an unstarved lvt pair broke the latch at band 15 and 0.46 V on vbn only at 16 fins, where it matches the starving current of about 460 µA. With 8 or 16 fins the ring no longer oscillated at band 0 or at low bias, because the same pair then outweighs the starved inverter when a stage has to flip. Pairs whose sources share the starved rails kept the latch at 16 fins and stopped the ring at 20 and 24 fins. The pair has to win the latched contest and lose the switching one against the same devices at the same gate levels, so we found no size that does both over the 2.5:1 range of stage current.

The pairs stay small (two lvt fins at l = 20n, unstarved), and a latch breaker in each stage now breaks the state. Two mirrored rvt stacks pull a detect node low only while both inputs of the stage are high, which in the latch is the stage whose outputs are both low. A 16-fin lvt PMOS driven by that node then pulls outp up, so the stage leaves the latch differential and the ring starts. In running the stacks conduct only near crossings, detect stayed within 0.17 V of vdd in the runs we looked at, and the kick stays off. Since the pairs are not starved, they still hold each stage differential while pd is high, so a release from power-down starts from a differential state. From the latch the ring_start deck counts 11, 9 and 13 cycles at band 15 at tt, ss_hot and ff_cold, and 4, 4 and 5 at band 0. Band 0 at the top of the window runs near 2.5 GHz at tt and 2.3 GHz at ss_hot, so 2 ns hold about five periods or fewer, and the ring without the breaker counts 4 at both corners even when started differentially. The former row, whole cycles in 2 ns, was held back by the band 0 frequency and not by the start, so the ring_start row now counts the cycles lost to the start against each band's free-running frequency in the same run. In `signoff sim` runs of the schematic the start from the latch loses 0.11 and 0.27 cycles at bands 0 and 15 at tt, 0.12 and 0.35 at ss_hot and 0.11 and 0.26 at ff_cold.
