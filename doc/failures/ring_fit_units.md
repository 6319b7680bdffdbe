# Ring fit: control voltage carried through the units

We wanted the loop benches' whole f(vctrl) table from the ring's physics, as the band curve does across bands: the starving current is the conducting units times the unit current, so a unit-current ratio from a DC sweep of vi_stage should carry one measured curve to every control voltage. In a one-off run at tt outside CI, the band curve through bands 0, 8 and 15 met bands 4, 6 and 7 within 0.03%. Carrying the control voltage the same way missed band 8's measured table by 0.5 to 1.6% at the window edges, whether the unit current came from the n or the p starving unit of a DC sweep or from band 15's own tuning between the window edges. That moves Kvco by 10 to 25%. Band 15 tunes over 9.1% of its frequency and band 8 over 11.2%, further apart than the units account for.

So the benches keep the physics for the band search only. The settle bench measures its table at the picked band, and the step bench finds the lock voltage by one secant step from preset.
