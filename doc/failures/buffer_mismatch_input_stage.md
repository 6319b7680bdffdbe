# phase_buffer: input stage too few units for the spacing budget

The first phase_buffer had three input units. Its bench stepped the threshold of each device in turn and gave 0.46 ps of spacing sigma for two buffers at tt, against a budget of 0.4 ps. Five units brought tt to 0.35 ps but ss_hot still read 0.46 ps.

Almost all of it comes from the input stage, whose switching point moves with each device's offset while the ring's edge is slow. We now use eight units of two fins each, which gives 0.27 ps at tt and 0.38 ps at ss_hot. The cost is about 1.9 fF on each ring node, the same on all eight.
