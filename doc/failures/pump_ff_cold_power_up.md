# Pump bench: power-up step at ff_cold

With the new tuning plan (iref weighted PTAT 13 to CTAT 27 fins over eight reference units, and the pump's reference one unit into a 50-fin diode with a 24-fin coarse leg), the pump bench's trim run at ff_cold stops with "timestep too small" at 5.14 ns, the moment its pd input releases the bias and pump in 20 ps, with the trouble at node pd. The same bench meets its rows at tt and ss_hot (Icp 15.1 and 13.6 µA at code 16). We have not found the cause or a fix yet, so dummy_tracking is not measured at ff_cold.
