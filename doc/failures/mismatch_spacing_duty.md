# Mismatch bench: spacing and duty over the twenty seeds

The mismatch bench misses phase_spacing at tt and ss_hot, and duty_low at ss_hot, on the schematic. At tt (benches/mismatch.py at effadf6, by `signoff sim`) the worst spacing was 2.66 ps against 2.5 ps, on seed 1104 alone, while the duty stayed within 47.50 to 50.59%. The run at ss_hot (the bench at b32aa91, whose search differs only in how it reaches 4 GHz) missed two rows. The worst adjacent-phase spacing was 3.29 ps against 2.5 ps (seed 1104, and 2.55 ps on seed 1106, the other eighteen within 2.2 ps), and the lowest duty cycle was 46.78% against 47% (seeds 1116 and 1110). The nominal run with no offsets already sits low there, every phase at 48.1 to 48.5%, so the random part adds only about 1.4%. The systematic spacing was 0.18 ps, within its 0.2 ps.

The duty offset is common to all eight phases and does not split between the outp and outn phases, so the latch breaker, which kicks outp only, does not cause it. We have not yet found whether it comes from the ring nodes or the phase buffers, since the bench probes the buffer outputs only. The spacing spread is larger than the architecture's 0.6 ps sigma budget would give. We did not split it between ring, buffers, bias and divider in the time we had, and no circuit was changed.

The seeds' offsets in cgm_bias and vi_stage also move the ring's frequency at fixed band and control voltage, from 3.17 to 4.64 GHz at ss_hot and from 2.78 to 5.26 GHz at tt. So the bench brings each seed back to 4 GHz by band and vctrl before it measures. Its first search took the tuning slope of the fit for every band and failed at tt and ff_cold: seed 1108 at tt ran at 2.78 GHz on band 9 at 357 mV and at 9.43 GHz on band 15 at 454 mV, with the phases in their normal order, so the next step left the window. The search now limits each later step to 40 mV and moves the band by one only from the window's edge.
