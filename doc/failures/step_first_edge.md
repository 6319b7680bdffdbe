# Step run: the macro's feedback ran behind the fit's prediction

We cut the step run's pre-roll by placing the first reference edge on the feedback edge that the ring fit predicts from its snapshot, with cp_en half a reference period before. At tt the macro's feedback came 428 ps later than that prediction, although its first feedback period (3997.2 ps) was within 0.1% of the fit's. The first ring period after the restart was 270 ps against 250 ps, which accounts for 20 ps of it, and we have not found where the rest goes. The loop saw 428 ps of phase error at its first edge, so the static phase error read 288 ps and the spur -27.6 dBc, and the step was lost in the acquisition (correction -237%).

The run now pauses after two feedback rises of the macro itself and places the reference on the next one, at the fit's feedback period from the last. The ring's period was still settling from 249.5 to 249.9 ps over the first 3 ns at tt, so the second rise, at about 5.8 ns, is a better base than the first. This costs one feedback period of run time.
