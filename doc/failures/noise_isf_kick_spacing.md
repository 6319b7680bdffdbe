# Noise bench: ISF kicks too close to settle

To cut the noise bench's run time we tried the ring's ISF with 20 kicks 0.618 periods apart, edges taken as settled 0.3 periods after each kick. At tt and N = 16 that left about five edges for each line between kicks. Against the earlier run with kicks 1.618 periods apart, single kicks at the same phase moved by up to 18% of the ISF's peak (for example -0.062 against -0.047 rad/fC at 0.39 of the cycle), so the ring had not settled between kicks.

Kicks 1.118 periods apart with 0.4 periods to settle agreed with the earlier run within 2% of the peak wherever the phases matched within 0.005 of a cycle. The bench now spaces its 20 kicks 1.382 periods apart, whose fraction spreads the kick phases as the golden one does, with 0.4 periods to settle.
