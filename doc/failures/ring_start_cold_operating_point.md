# ring_stage: no operating point at band 0, slow and cold

At SS, 0.665 V and -40 °C the ring_start deck finds no operating point at band 0. The band legs' internal nodes (kpa, kpb) are held only through off devices while their switches are open, ngspice reports a singular matrix on them, and gmin and source stepping both fail. Band 15 in the same runs converges and starts.

How close this is shows in the bench's own driver resistors. With them fixed, the run with ss_hot's passives (R and C +20%) failed. Once they followed res_scale, as every resistor in a deck must, the same run converged after the same singular-matrix warning, and the run with R and C -20% failed instead. So the fix belongs in the circuit, with a defined level on every node that can float in some band code, and not in the bench. Every band leg now has a minimum keeper that ties its inner node to the rail while the leg is open (see the note on the band legs' nodes), and the ring_start run at SS, 0.665 V, -40 °C with R +20% then converged with no singular-matrix warning.
