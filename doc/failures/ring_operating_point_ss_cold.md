# Ring runs: operating point at SS and -40 °C

After iref was tipped toward PTAT, the loaded ring's transient operating point at SS, 0.665 V and -40 °C failed after gmin and source stepping (band 0 at mid-window, trouble at vctrl), in the drift runs of ss_hot's cold end. It failed with the PTAT change alone (MO1 6 and MO2 14 fins, the first vi_stage) as well as with the new vi_stage. The DC sweeps of the vi_stage deck and of the vco bench likewise failed their first point, 0.15 V, at ff_cold.

A 1 TΩ shunt on every node let the ring runs converge, but we did not keep it. The cause was the switched band legs' inner nodes and vi_stage's tail node floating between nearly off devices, which the keepers on the band legs and the tail clamp fix, and with them the ss_hot cold end converged at all seven points without the shunt. The two DC sweeps now run downward from the top of the window, where their first point converges. The vi_stage bench read 11.9% over the window at tt swept downward against 12.0% swept upward.
