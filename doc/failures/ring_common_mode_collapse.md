# ring_stage: running ring fell into the common-mode latch

With one lvt fin at l = 40n in each cross-coupled pair device, the vco bench at ss_hot stopped counting after 5.6 ns at band 15 with vctrl at the top of the window. The phases show the ring leaving its differential oscillation and settling with outp = outn in every stage, low and high in turn, the same latched state that the ring_start bench starts from. A 1 ps step gave the same result as 2 ps, so it is not a step artefact.

At band 15 and the top of the window the starved inverters carry their largest current, and the pairs were too weak to keep the two halves of each stage apart. We now use two fins at l = 20n. With that pair the vco bench held band 15 at the top of the window for its 48-cycle first hold and swept every band at ss_hot, ff_cold, tt and both crossings, and band 0 still oscillates at the bottom of the window at each of them (1.61 GHz at fast and hot, 0.665 V, the slowest). The runs are 50 to 75 ns long, so they show no collapse within that time and do not prove there is none later.
