# cp_buffer: single-stage version tracked poorly

The first cp_buffer was a single-stage rail-to-rail OTA whose summing mirrors drove the output with a gain of eight. At tt it was 11 mV off at vctrl = 0.2 V and 19 mV off at 0.5 V with no load, and 27 to 30 mV off with 10 µA of load.

Its transconductance, about 0.3 mS, is far too low for the parked-branch mismatch current, and the rvt pair loads left the NMOS pair in triode at the top of the window.

The buffer is now two stages. The first stage sums both pairs through lvt mirrors into one high-impedance node, which drives an NMOS sink against a 40-unit pbias source, with Miller compensation. The DC error is under 7 mV from -100 to +100 µA of load over the window at all three corners, and under 3 mV with no load.
