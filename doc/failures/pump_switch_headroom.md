# charge_pump: up current sagged at the top of the window

With eight-fin steering switches the up current at tt fell from 51.1 µA at vctrl = 0.2 V to 46.8 µA at 0.5 V, and the dn current fell the same way at the bottom.

The switches dropped 60 to 100 mV at 50 µA, which left the sources out of saturation at their own end of the window.

The switches now have 16 fins. The up current reads 51.8 µA at 0.2 V and 48.7 µA at 0.5 V, and the dn current 47.9 µA and 52.1 µA. The remaining slope comes from the sources running short of drain voltage near their own end of the window.
