# div678: Johnson counter locked in an illegal cycle

div678 counts with a four-stage Johnson counter whose feedback picks 6, 7 or 8 states. Stepping its logic from all sixteen start states showed that the plain counter keeps a second, illegal cycle at N = 8 (0100, 1010, 1101, 0110, and on), where Q3 toggles several times a period. The divider has no reset, so a power-up in that cycle would never recover.

We feed the third flop with Q1 and (Q0 or Q2) in place of Q1. Every start state then joins the legal cycle within a few clocks at each of the three ratios, and the legal cycles are unchanged.
