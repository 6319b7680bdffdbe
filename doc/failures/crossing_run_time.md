# Crossing bench: run time

The crossing bench makes 16 short runs of the loaded ring, 8 at each crossing, and each run lasts the ring fits' 0.6 ns wait and three and a quarter periods at the lowest frequency expected in its band. On cd2aaf9 the bench took 899.5 ngspice CPU seconds for 39.6 ns of simulated time, 406.4 at slow and cold and 493.0 at fast and hot, with the yardstick at 17.6 s before it and 16.8 s after it. That is about 19.2 minutes on the slower machine, against the architecture's 12 minutes for this bench with the logic and reset benches and the flow.

Every run's length took the lowest frequency of its band at the window's bottom, although the runs at the middle and the top ran 1.23 to 1.27 and 1.42 to 1.59 times faster in that run. The run length now takes 1.2 times that frequency at the middle and 1.4 times at the top, which cuts the simulated time to 35.8 ns. Every run still holds at least 12% more than three periods, the least being band 15 at the top at slow and cold. The bench on 1d7113a gave the same figures to the printed digit except ss_cold_fmax_ghz 6.94856 against 6.94889 (at least 4.4) and ss_cold_overlap_pct 26.7018 against 26.7041 (at least 0), and every run's frequency within 0.005% of its old value. It took 864.6 CPU seconds, 387.1 and 477.4 at the two crossings, with the yardstick at 23.0 s before it and 18.8 s after it on a loaded machine, so about 15.2 minutes on the slower machine. The cut in simulated time is 10%, and the rest of the fall comes from the load that the yardstick saw.

Each row needs its own points, so the 16 runs stay. Band 0 and band 15 at mid-window give the conducting units, band 0 at the bottom and band 15 at the top the span, and bands 0, 1, 7 and 8 at the window's edges the overlap. The bench spends 20 to 26 CPU seconds a simulated nanosecond on this machine, and 9.6 of its 35.8 ns are the runs' waits, so the form of the short ring run sets what remains. The bench reaches about 7 minutes only if that run costs about half of what it does today.
