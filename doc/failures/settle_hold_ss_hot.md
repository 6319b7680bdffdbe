# Settling run: the loop still drifts at ss_hot after the hold

The settling run now holds 32 reference cycles after its stop condition, and the means of the hold's two 16-cycle windows must agree within 1 ps (settle_hold). At ss_hot the loop runs on band 11 with trim 4, 79 mV below the preset voltage. With the run capped at 160 cycles it never met the stop condition, and the last 16 offsets spanned 5.9 ps. With the cap at the lock-time budget's 200 cycles it met the stop condition after 168 cycles and held to 200, with a wander of 1.37 ps but a hold shift of 1.91 ps. The offset was still rising by about 0.1 ps a cycle, and from the tail's slope we estimate that it heads for a static error near -9 ps.

The tail is the loop's own. Released from preset, the ring starts about 2.4% off the target, and a type-2 loop leaves a slow term of about (Δf/f)/ωc that decays at the filter zero, 1/(R·C1). At ss_hot R and C1 are both 20% up, so the zero is 1.44 times slower than at tt (about 160 ns against 113 ns), and the low trim keeps ωc low. The same run on band 10 with trim 5, the other band that a count can reach there, 67 mV above preset, forced by a one-off script outside CI, met the stop condition after 152 cycles and also failed the hold, with 1.76 ps. At tt (band 7, trim 8) the hold shift is 0.86 ps, and at ff_cold (band 6, trim 11) 0.25 ps.

Not fixed yet. From the same slope we estimate that the hold would pass about 15 cycles later than the lock-time budget's 200 acquisition cycles allow. A fix has to change the loop rather than the bench, for example a faster zero with the phase margin checked again at both RC corners, or an entry for the ss_hot bands in the trim table that puts ωc at its target.

With the tuning plan's wide fine range and the pump at 13.6 µA, the hold moved by 1.82 ps at tt and 2.61 ps at ss_hot in `signoff sim` runs of the settle bench on ed7cc93, so the row is now missed at tt as well, where it was met before. Lock itself holds (1.06 and 2.00 ps peak to peak over the last 16 cycles). The loop change that the note above asks for is still to be made.
