# Band span: band 0 too fast at the slow and cold crossing

The crossing bench runs the loaded ring at SS, 0.665 V, -40 °C with R and C -20%. In its run by `signoff sim` on 3140b2e, band 0 at the bottom of the control window ran at 3.081 GHz, where the own row crossing_cold_low asks for at most 2.7 GHz (3.0 GHz with 10% margin), so the 3.0 GHz mode can't lock there. At the other crossing, FF, 0.665 V, 125 °C with R and C +20%, band 15 at the top of the window reached 4.406 GHz, just above the 4.4 GHz of crossing_hot_high.

The cause is the span of the 4-bit binary code against the spread of the crossings. With R -20% iref is at its highest, and in the same run band 0 at the bottom of the window ran 1.98 times faster at slow and cold than at fast and hot, while band 15 at the top over band 0 at the bottom spans only 2.26 at slow and cold and 2.83 at fast and hot. To bring band 0 down to 2.7 GHz at slow and cold while band 15 stays above 4.4 GHz at fast and hot, the span must widen. The fix is a redesign of the ring's tuning, which is not in this change, and the crossing rows judge it.

The tuning plan's wider fine range mends it. In the crossing bench's run by `signoff sim` on ed7cc93, band 0 at the bottom of the window runs at 2.347 GHz at slow and cold and band 15 at the top reaches 4.660 GHz at fast and hot.
