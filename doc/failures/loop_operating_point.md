# loop: no clean start for the loop decks

The first settling deck found its operating point with preset high and cp_en low. The two latches of the pfd left that operating point to gmin stepping, which printed a singular-matrix warning on an internal node of the pfd's MOS capacitor, and the run was rejected. The first ring fit deck had the divider and the seven tap loads on the main supply, and their dynamic TSPC nodes made gmin and source stepping fail with NaN on every node once three or more tap loads were present.

The ring fit decks now run the divider and the tap loads from a supply that ramps up from zero over 200 ps, as the vco bench does, and the preset deck drives up and dn from sources instead of holding the pfd. The settling run and the whole-macro runs start with uic. In the settling run preset holds vctrl for 60 ns while the bias starts up, and the bench fails if vctrl at release is more than 3 mV from the preset voltage, which also catches an initial condition on a filter node that ngspice ignored. The whole-macro runs wait for the bias, ring and divider to start before the reference is placed on the feedback edges. At ss_hot the feedback period was still shrinking 45 ns after the start, because the bias starts more slowly there. The step run therefore pauses every two reference periods from 40 ns on, until the last two feedback periods agree within 2 ps, and only then places the reference on the feedback edges and resumes.

The operating points of the ring fits still pass through gmin stepping, which warns of a singular matrix on internal device nodes, seen at ff_cold in band 5 and at tt on a tap load's device while vdiv is at zero. A 1 TOhm shunt on every node did not remove the warning, so the ring fits and the preset deck tolerate that one warning line. An operating point that does not converge still prints an error and fails the run, and every fit checks the ring's edge count and the divider's ratio.

A maximum step of 5 ps in the ring fits stopped with "timestep too small" shortly after the divider supply came up, and so did 4 ps. At 3 ps the ff_cold fits stopped the same way, with the default chgtol of 1e-14 C, which is above a wire load's charge, and again in band 8 with chgtol at 1e-16 C. The fits and the whole-macro runs now use 2 ps, the step the clock and vco benches use, and chgtol = 1e-16 everywhere. The settling run first kept 5 ps, since its ring is the model, but at ff_cold it stopped 5.8 ns in while the bias was starting up, so it uses 2 ps as well.

Several of these stops named pd, which held its level through a driver resistor. A settling run at tt with pd through 1 Ohm stopped at 470 ns, where the same run through 1 kOhm had passed, and with the static controls straight from their sources the settling run at ff_cold stopped at 5.8 ns on preset, which still came through 1 kOhm. The resistor and the pin's gate load form a pole near a picosecond, and we think the trapezoidal rule leaves it ringing at steps of several picoseconds. Every control now comes straight from its source, a level or a PWL with its own 50 ps edges. Only the reference, a clock, comes through 100 Ohm.
