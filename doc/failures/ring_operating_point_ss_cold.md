# Ring runs: operating point at SS and -40 °C

After iref was tipped toward PTAT, the loaded ring's transient operating point at SS, 0.665 V and -40 °C failed after gmin and source stepping (band 0 at mid-window, trouble at vctrl), in the drift runs of ss_hot's cold end. It failed with the PTAT change alone (MO1 6 and MO2 14 fins, the first vi_stage) as well as with the new vi_stage. The vi_stage deck's sweep likewise failed its first point, 0.15 V, at ff_cold and sometimes at tt.

We added a 1 TΩ shunt on every node (under 1 pA) to the ring decks, after which the same run converged at all seven points, and swept the vi_stage deck downward from 0.6 V, where its first point converges. The vi_stage bench read 11.9% over the window at tt swept downward against 12.0% swept upward. We did not rerun an unchanged ring run with and without the shunt.
