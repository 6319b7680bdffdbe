# Settling run: stopped by the trapezoidal rule at larger steps

The settling run took up to 2 ps steps and spent most of its points there, so we tried larger ones. With the trapezoidal rule, 10 and 20 ps stopped at tt after 0.19 ns with "timestep too small" on ref, which is driven through 100 Ω into the PFD's gates. At 5 ps tt and ss_hot ran through and matched the 2 ps run within 0.4 ps, but ff_cold stopped after 16 ns on the bias start-up node (xbias.su). Both nodes are stiff, and the trapezoidal rule leaves them ringing once the step grows.

The settling run now integrates with Gear's method in steps of up to 5 ps. It ran at all three corners in one-off runs of the bench's own decks, with the same start error within 0.1 ps and offsets within 0.6 ps of trapezoidal runs at 2 ps (tt) and 3 ps (ss_hot and ff_cold), in under half the points of the 2 ps run at tt. Gear's damping would slow a transistor ring, but the ring in this run is behavioural. At 10 ps Gear too stopped on ref at ff_cold, so 5 ps stays the limit.
