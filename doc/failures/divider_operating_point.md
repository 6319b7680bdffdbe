# divider: no operating point from a steady supply

The TSPC stages of tspc_div2 and div678 leave nodes that only off devices hold. With the supply already up, ngspice failed gmin and source stepping on the divider deck. The phase_buffer deck, which holds a tap load, found its operating point by source stepping at the default tolerance and failed with reltol = 1e-4.

The divider has no reset and corrects its own state, so the clock benches ramp the supply from zero over 200 ps and skip the first clock periods. A deck that holds the divider or tap_load should do the same, or start with uic.

Runs with a maximum step of 5 ps or more also stopped with "timestep too small" a few picoseconds after an input edge, with the trapezoidal rule ringing on the nodes around it. The clock benches use a maximum step of 2 ps.
