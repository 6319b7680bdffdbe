# vi_stage: the current jumps at the top of the window on FF at 125 °C

The drift bench at ff_cold runs the corner's FF process, 0.735 V and R -20% at -40 and at 125 °C. At 125 °C band 8 rises from 4.541 GHz at 20 mV below the top of the window to 4.799 GHz at the top, 5.4% in 20 mV, where the same 20 mV give 0.85% at -40 °C and 0.61 to 1.06% at tt and ss_hot. So the edge share of the fine-range rule is 5.37% at ff_cold.

A one-off DC sweep of the vi_stage deck at FF, 0.735 V, 125 °C with R and C -20%, run by hand outside CI, places it in vi_stage. The starving unit current rises 6.2% from 0.515 to 0.535 V, against 0.9% from 0.45 to 0.47 V. Node x, which the stage should hold at vctrl, sits 7 mV above vctrl at 0.45 V, 16 mV above at 0.50 V and 62 mV above at 0.53 V, so po has only about 0.14 V across it and the current through the resistor grows faster than vctrl. At -40 °C on the same corner x stays within 0.6 mV of vctrl up to 0.56 V. It is the headroom of po at the top of the window that "vi_stage: slope rises at the top of the window at ss_hot" describes, here with the loop also letting x go. We have not isolated why the loop lets x go at 125 °C and not at -40 °C.

The fix is not built. The new vi_stage of the wider fine range must hold x at vctrl up to the top of the window at 125 °C on FF, and the drift bench's edge share at ff_cold measures it.
