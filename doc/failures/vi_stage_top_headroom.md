# vi_stage: slope rises at the top of the window at ss_hot

The V-to-I stage forces node x to vctrl with a complementary folded input stage and a PMOS output device (po) above a resistor to vss, and a copy of po (pm) feeds the vbn diodes. At ss_hot the vi_stage bench read a slope spread of 43% over the window and 11.2% over its central 60%, against 25% and 10%. At tt it read 22.7% and 7.4%.

Two things bend the slope. At the bottom of the window the PMOS input pair had almost no drain-source voltage, since its tail node sat only 50 mV above the fold nodes, so x lagged vctrl by 13 mV at 0.2 V. At the top po has only vdd - 0.2 V - x = 0.2 V across it while pm has its drain at vbn, so the copy ratio drifts by several percent over the window and rises fastest where po nears triode.

We narrowed the PMOS input pair to two fins and gave its tail three units, which lifted the tail node and fixed the bottom (with the stage as it was then, ss_hot read 2.57 µA/V at 0.2 V against 2.96 at mid-window). The top is not fixed. With the final sizes (17 base units, 26 kΩ) the bench reads 22.7% and 6.7% at tt, 36.2% and 10.6% at ss_hot, 19.1% and 5.5% at ff_cold, 7.7% and 7.5% at slow and cold, and 134% and 16.7% at fast and hot with 0.665 V. Longer or wider po and pm did not help. Matching the two drain voltages with a cascode pair leaves too little headroom at 0.665 V, and we did not try it here.
