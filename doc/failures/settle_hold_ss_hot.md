# Settling run: the loop still drifts at ss_hot after the hold

The settling run now holds 32 reference cycles after its stop condition, and the means of the hold's two 16-cycle windows must agree within 1 ps (settle_hold). At ss_hot the loop runs on band 11 with trim 4, 79 mV below the preset voltage. With the run capped at 160 cycles it never met the stop condition, and the last 16 offsets spanned 5.9 ps. With the cap at the lock-time budget's 200 cycles it met the stop condition after 168 cycles and held to 200, with a wander of 1.37 ps but a hold shift of 1.91 ps. The offset was still rising by about 0.1 ps a cycle, and from the tail's slope we estimate that it heads for a static error near -9 ps.

The tail is the loop's own. Released from preset, the ring starts about 2.4% off the target, and a type-2 loop leaves a slow term of about (Δf/f)/ωc that decays at the filter zero, 1/(R·C1). At ss_hot R and C1 are both 20% up, so the zero is 1.44 times slower than at tt (about 160 ns against 113 ns), and the low trim keeps ωc low. The same run on band 10 with trim 5, the other band that a count can reach there, 67 mV above preset, forced by a one-off script outside CI, met the stop condition after 152 cycles and also failed the hold, with 1.76 ps. At tt (band 7, trim 8) the hold shift is 0.86 ps, and at ff_cold (band 6, trim 11) 0.25 ps.

Not fixed yet. From the same slope we estimate that the hold would pass about 15 cycles later than the lock-time budget's 200 acquisition cycles allow. A fix has to change the loop rather than the bench, for example a faster zero with the phase margin checked again at both RC corners, or an entry for the ss_hot bands in the trim table that puts ωc at its target.

With the tuning plan's wide fine range and the pump at 13.6 µA, the hold moved by 1.82 ps at tt and 2.61 ps at ss_hot in `signoff sim` runs of the settle bench on ed7cc93, so the row is now missed at tt as well, where it was met before. Lock itself holds (1.06 and 2.00 ps peak to peak over the last 16 cycles). The loop change that the note above asks for is still to be made.

## The tail against the phase margin

Released from preset, the loop leaves a slow term of about T_ref times the landing error at C1 over Icp times R, and the first edge's 487 ps leaves one of about 487 ps over ωc·R·C1 (the lock_start row keeps that offset above 250 ps). Once that term sets the wander, the stop condition passes with up to 5 ps of wander over the last 16 cycles, and the hold's two windows then differ by about that wander times exp(-94 ns / τ), where τ is the slow pole's time constant. With R·C1 at 163 ns at ss_hot, that is 2 to 2.5 ps, whatever the landing. A behavioural loop in Python (the architecture's exact filter, a PFD and pump of ideal currents, the ring linear in vctrl, the bench's stop rule and hold, a 4 ps step, outside CI) gives 1.3 to 1.8 ps at tt, 2.3 to 2.7 ps at ss_hot and 0.03 to 0.37 ps at ff_cold over landings from -40 to 40 mV, with the crossover and Kvco of the README's model table at N = 16. The settle bench gave 1.81, 2.10 and 0.02 ps.

R·C1 moves by 1.44 times at ss_hot and 0.64 times at ff_cold, so the zero that ss_hot needs costs the phase margin at ff_cold and at tt with R and C at 0.8. In the same behavioural loop, with the pump at four times and R at 2.95 kΩ (note "Loop filter: the resistor and the pump give too much jitter through Kvco"), C1 at 24 pF gives 1.05 to 1.50 ps at ss_hot and 58.6° at ff_cold and 56.3° at tt with R and C at 0.8. C1 at 20 pF gives at most 0.95 ps at ss_hot but 55.1° at ff_cold and 52.7° at tt with R and C at 0.8. Lowering the crossover at ss_hot helps little. With C1 at 24 pF the pump at 0.8 and 0.7 times gives 6.43 MHz with 1.18 ps and 5.67 MHz with 0.76 ps. So within 55° at both RC corners the zero alone does not bring ss_hot within 1 ps, and the landing error does not help once the tail sets the stop. We take C1 at 24 pF (R·C1 at 71 ns at tt and 102 ns at ss_hot), which the behavioural loop puts at 0.02 to 0.35 ps at tt and 0.18 to 0.61 ps at ff_cold.

The settle bench at tt on 3429b25 (the circuits of a649c3b, schematic, fitted ring) met every row. The loop picks band 9 with trim 5, as before, meets the stop condition after 72 cycles and holds to 104. The hold moves by 0.31 ps, against 1.81 ps in the whole run of 16d4288, the wander over the last 16 cycles is 0.08 ps (1.06 ps), the first edge lies 466.2 ps late (486.6 ps) and no cycle slips. The bench took 748 ngspice CPU seconds beside a whole CI run on the same machine.

The settle bench at ss_hot on 3429b25 still misses settle_hold, with 1.36 ps against 1.0 ps (2.10 ps in the whole run of 16d4288), inside the 1.05 to 1.50 ps that the behavioural loop gave. The loop picks band 12 with trim 12, 9 mV above the preset of 332.5 mV, meets the stop condition after 72 cycles (the run of 16d4288 needed more) and holds to 104. The wander over the last 16 cycles is 0.85 ps (1.63 ps), the first edge lies 471.8 ps late (490.0 ps) and no cycle slips. What is left is the slow term of R·C1, 102 ns there. Meeting the row at ss_hot by the zero alone needs C1 near 20 pF, and that leaves 55.1° at ff_cold in the behavioural check above, with no margin for the temperature check's landings, so we did not run it. The row stays open at ss_hot.

The filter of 24 pF with the pump at four times is not on the main line. Its only step runs also held the bias filter, which fails that bench by itself, and its ripple raised the spur (note "Loop filter: the resistor and the pump give too much jitter through Kvco"), so the main line keeps the first filter, and settle_hold stays missed at tt and ss_hot with the figures of the README.

## On the main line

The filter of 24 pF with the pump at four times is now on the main line, with the bias filter, the eight-times current path and the ring at 1.5 times its current, and a trim table made on that circuit. In the whole run of 1840b95 (`signoff run` on the schematics) the hold moves by 1.02, 0.39 and 0.24 ps at tt, ss_hot and ff_cold, so the row is met at ss_hot and ff_cold and missed at tt by 0.02 ps. At tt the loop runs band 8 with trim 4, overshoots to -4.0 ps 28 cycles before the stop and recovers towards its static offset of about -2 ps on the slow term, and the stop condition passes after 64 cycles while that term still moves.

We then changed C1 alone, with the trim table made again for each value, and ran the settle bench (`signoff sim` on copies of 623a747, schematic, beside other runs).

| C1 | tt | ss_hot | ff_cold | Table's worst phase margin |
|---|---|---|---|---|
| 23 pF | 1.17 ps | not run | not run | 55.87° |
| 24 pF, whole run of 1840b95 | 1.02 ps | 0.39 ps | 0.24 ps | 56.83° |
| 25 pF | 0.35 ps | 0.72 ps | 1.82 ps | 57.85° |
| 26 pF | not run | 1.26 ps | not run | 58.62° |
| 28 pF | not run | 1.98 ps | not run | 60.15° |

The faster zero at 23 pF gives a larger overshoot (-5.05 ps against -4.0 ps at tt), and the tail from it is no smaller where the stop passes. A slower zero at 25 pF meets tt and ss_hot but misses at ff_cold, where the hold moved 1.82 ps, and larger C1 misses at ss_hot by more. So the figure depends on where in the tail the stop condition first passes, which moves by 8 cycles at a time, more than on the tail's own rate. C1 stays at 24 pF, the best over the three corners. A fix has to make the tail itself small at every corner, for example a loop with less overshoot from the landing (a smaller landing error through a finer band step or a count that lands nearer the target), rather than another C1.
