# phase_buffer: duty cycle balanced at tt only

The buffer was first balanced at tt, with its rising and falling delays within 0.1 ps. At ss_hot the rising delay was 1.6 ps longer, a duty-cycle change of 0.65% against the 0.5% row.

The pull-up of the output NOR is a stack of two p devices, and its strength moves against the n pull-down over the corners. We set the n pull-down so that the skew moves little over the corners, widened the pd header to cut its share of the stack, and trimmed the p device on x to centre the skew. The skew is now -0.4, 1.1 and -1.0 ps at tt, ss_hot and ff_cold.
