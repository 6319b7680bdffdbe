# charge_pump: preset slow and off centre

The first preset reference was a 5k over 5k divider switched by its footer alone, behind an eight-fin transmission gate. At ff_cold the filter settled 7.6 mV above vdd/2, and at the fast, hot, 0.665 V crossing vctrl took 230 ns after pd release to come within 5 mV of vdd/2. The sequencer waits only 200 ns before the band search.

The footer's drop had no partner at the top of the divider, and the 3.2 kΩ source against the filter's 12.55 kΩ left a fifth of C1's charging error on vctrl.

The divider is now 2k over 2k with a matching header and footer, behind a 16-fin gate. It draws 175 µA while preset is set. vctrl is within 1 mV of vdd/2 at the end of the run and within 5 mV of it 126 ns after pd release at tt and 105 ns at the crossing.
