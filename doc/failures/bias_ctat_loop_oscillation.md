# cgm_bias: CTAT loop oscillated

The first cgm_bias had no compensation in the loop that forces the gate voltage of MN3 across R2. In the start-up transient at tt the reference current never settled. It swung between about 2 and 6 µA with a period near 90 ns, while the operating point showed a clean 5 µA.

The loop has two high-impedance nodes, the drain of MN3 (b) and the R2 node (a), and a loop gain of a few hundred, so it had almost no phase margin. A 1 pF capacitor on b made it stable, but b then charged from the quarter-unit current of MP4 and the start-up took 266 ns. A Miller capacitor across MN3 still oscillated.

We now use 0.25 pF on b as the dominant pole and added MS4, which lifts b while the CTAT mirror is still off and turns itself off once the loop runs. The start-up bench settles in 24 ns at tt, 38 ns at ss_hot, 13 ns at ff_cold and 32 ns at slow and cold.
