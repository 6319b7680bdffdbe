# charge_pump: linear trim fell short of 1.4 times

The first trim was linear, Icp = (34 + code) µA over all five bits, so the ideal range was 0.68 to 1.30 times the 50 µA at code 16 with steps of at most 2.94%. The pump bench measured 0.69 to 1.28 times at tt. The architecture asks for 0.7 to 1.4 times.

A linear 5-bit trim cannot give both the range and 3% steps, and the top was compressed a further 2% because the DAC sum node and the up source lose drain voltage as the current grows.

We now split the trim. t3..t0 add 0 to 15 fine units to a base of 34, and t4 takes the 13-fin leg MPX out of the 40-fin reference diode, which raises every fine unit by 40/27. The law is Icp = (34 + fine) µA, times 40/27 when t4 is set, and the bench measures 0.69 to 1.41 times at tt with no step above 2.8%.
