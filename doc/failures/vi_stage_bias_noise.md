# vi_stage: bias noise sets the random jitter

The first noise estimate put random jitter at 17.7 ps at tt, against the specification's 4 ps. The ring's own devices give about 2 ps, close to the architecture's budget, but the noise of vi_stage and the bias, referred to vctrl, gives about 17 ps. That noise is about 150 nV/√Hz white at vctrl and 1.5 µV/√Hz at 1 kHz. Above the loop bandwidth it moves the ring through the full Kvco of 4 to 5 GHz/V.

Most of it is in the part of the starving current that vctrl does not set. In a `.noise` run of cgm_bias and vi_stage at tt (1 kHz to 1 GHz, output vbn - vbp), vi_stage's diode pair Nb0 and Nb1, which sets vpt for the nine Nbase units, gives about 36% of the output noise power, and cgm_bias's devices and resistor most of the rest. The base current carries its noise into vbn with no gain from vctrl to divide it by, so a small Kvco share in the unit current makes a large noise voltage at vctrl.

It is not fixed yet. The candidates are an RC filter between vpt and the Nbase gates, and on iref, with its pole far below the loop bandwidth, and larger and longer devices for Nb0 and Nb1.
