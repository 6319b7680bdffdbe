# Settling run: stopped on rounded edge times

The settling run stops once the last 16 reference cycles hold their feedback offsets within 5 ps peak to peak. Its first version measured each feedback and reference edge with `meas ... when` and subtracted them in the control block. The whole run at tt stopped after 96 cycles, and the bench then measured 5.017 ps over those cycles from the written waveform, so lock_typical failed.

ngspice keeps a measured value only to the 7 digits it prints. Near 400 ns that is 0.1 ps, and the rounded edge times gave 5.0 ps. We now measure each offset as one `trig` and `targ` difference, whose result is a picosecond-sized number and keeps its digits. A toy deck in the loop bench's tests places 5.1 ps of wander after 12 µs, where the rounded times would read as none.
