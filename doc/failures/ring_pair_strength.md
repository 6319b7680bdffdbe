# ring_stage: cross-coupled pair too strong at low current

In the first prototypes each starving unit had one fin, and the cross-coupled pair had one to four lvt fins at l = 20n, unstarved. At band 0 and 0.40 V on vbn the ring did not start, and where it ran its frequency rose 3.3 to 4 times from band 0 to band 15 against a unit ratio of 2.4. The pair draws a fighting current that the starved inverters must overcome, so it slows the low bands most and bends the band steps. Pairs of 8 to 24 fins, unstarved or on the starved rails, stopped the ring at band 0 altogether.

The starving units now have two fins, and the inverter cores are four units of 24 fins, so that the node capacitance sets the frequency at about 9 µA a unit. Against that current a pair of two fins at l = 20n is small enough for band 0 to oscillate at the bottom of the window at every corner we ran.
