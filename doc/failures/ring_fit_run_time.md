# Ring fit: the short run of the loaded ring

Every ring fit of the model, temperature, settle, step, noise and mismatch benches is made of short transistor runs of the loaded ring (ring, phase buffers with their lane loads, tap buffers, divider and bias), each a wait of RING_START and then three periods at the slowest frequency expected, at steps of at most 2 ps. We timed 15 of them at tt in one deck of `ring_fit.ring_runs` (bands 0, 8 and 15 at 0.2 V, at the preset voltage and at vdd - 0.2 V, bands 0, 8 and 15 at 20 mV above preset, band 8 at 0.22 and 0.48 V, and band 8's 4.6 ns divider run at preset). On cd2aaf9 they took 711 CPU s on a machine loaded with other simulations, 809 s scaled to the slower machine by the yardstick runs beside them (15.8 and 22.9 s), so 54 s a run.

The ngspice statistics of one run (band 15 at 0.5 V, 1.66 ns) show where that goes. The operating point takes about 480 Newton iterations, 5 s, through dynamic gmin stepping. The transient takes 857 time points at about 4.1 iterations each, so the cost follows the simulated time. The ring had settled early. At tt the first period of band 8 at preset, ending at 0.46 ns, was 0.05% short and every later one agreed with the last within 0.003%. At ff_cold the first period after the start of band 15 at 0.535 V was 0.3% short, the next 0.04%, and all later ones within 0.02% (the 2 ps step's own scatter at 7.2 GHz). Band 8 at preset ran within 0.05% from its first period at ff_cold too.

We cut two things first. RING_START went from 0.6 to 0.3 ns, which takes 0.3 ns off every short run. The runs whose fb edges nobody reads, all but the 4.6 ns divider runs and the run that writes the snapshot, now run in a deck of their own with a tap_load on tap0 in place of the divider, as on the other seven taps, so the ring's load is the same and div678's 81 devices drop out. Both decks' logs go into the call's own log, which the model bench counts analyses in. The same 15 runs then took 699 CPU s, 724 s scaled (yardstick 20.8 and 21.7 s), 48 s a run, about 10% less, on 13% less simulated time, since the 4.6 ns divider run keeps its form. The CPU times of these runs move by 10% with the other load on the machine, so we also ran band 8 at preset at tt alone in both forms, one after the other: 3,989 Newton iterations and 44.0 CPU s in the old form, 3,249 and 35.2 s in the new, with the frequency 0.0002% apart. Every frequency agreed with the old form within 0.007%, band 8's fb edges of the divider run to 0.1 ps, and the 20 mV differences within 0.013% except band 15's at preset, 0.19%, from the step's scatter at 5.3 GHz. At ss_hot and ff_cold we ran bands 0, 8 and 15 at 0.2 V, preset and vdd - 0.2 V respectively, and band 8's divider run, in both forms. There the frequencies moved at most 0.002% at ss_hot and 0.010% at ff_cold (band 15 at 0.535 V, 7.2 GHz), and the divider runs' fb edges not at all.

Then the operating point. Every run first tried 100 plain Newton iterations, which never converged here, and then went through gmin stepping. The runs without the divider now skip the plain start (.option noopiter), which saves about 100 of their 3,200 to 4,000 iterations. On the nine short points at tt the frequencies came out the same to seven digits. At ff_cold, on bands 0, 8 and 15 at 0.2 V, preset and 0.535 V, they moved at most 0.002%. The divider runs keep the plain start, so the snapshot that the step bench starts from comes from the same operating point as before.

What did not help. A larger maximum step gave no fewer time points, since the truncation error control already holds the step near 2 to 3 ps: at 3 and 4 ps band 15 at 0.5 V took 864 and 922 time points against 857, and its frequency moved 0.05%. A reltol of 3e-3 saved 3.6% of the iterations, and abstol 1e-10 with vntol 1e-5 under 1%, too little to change what the frequencies rest on. A tap_load on tap0 with fb and slip left on their capacitors alone failed its operating point (no pivot on the floating nodes), so the deck without the divider drops those capacitors too. We did not run the benches themselves with this form.

The larger part of what is left is the run lengths that the callers ask for. A window-edge run holds three periods at 0.7 of the slowest band frequency expected at any corner, so band 0 at the top of the window at tt runs 2.9 ns where 1.5 ns would hold three of its periods. Stopping each run once three periods have passed the wait would need an edge counter inside the deck, which we have not tried.

## Eight phases instead of three periods of p0

A short run used to read its frequency from the last two of three periods of p0 after RING_START. The ring has eight phases p0 to p7, and each of them gives a whole period of its own, free of the spacing between phases. A run now holds two periods at the slowest frequency expected after RING_START, and every period of every phase that ends in that time counts, at least eight. The periods sorted by their end form an earlier and a later half, whose means must agree within 0.05%, as the last two periods of p0 had to. The divider runs and the snapshot's run read the same way over their whole length. This takes 1.25 periods off every short run, about 0.4 ns at 3 GHz, and leaves the operating point and the wait as they were.

We ran every bench that makes a ring fit once at tt on the working tree of this change, outside CI, seven benches beside each other on this machine (yardstick 20.5 s at their start), and compared them with the whole run of 16d4288 (idle machine, yardstick 26.5 s). CPU times here are unscaled, since the two yardsticks disagree by more than the cut.

| Bench at tt | CPU before | CPU after | Ring fit runs before | after |
|---|---|---|---|---|
| model | 894.3 s | 615.0 s | knots 195, grid 222, check 147, kvco 191 | 144, 144, 74, 130 |
| temperature | 800.0 s | 639.4 s | knots 149, grid 187, temperature ends 412 | 151, 138, 294 |
| settle | 737.5 s | 591.1 s | knots 216, table 233 | 122, 182 |
| step | 1359.5 s | 1288.8 s | knots 208, secant 32, lock 97 | 121, 23, 107 |
| noise | 1020.9 s | 774.7 s | knots 207 | 113 |
| mismatch | 512.4 s | 433.4 s | knots 93, secant 32, lock 32 | 70, 22, 21 |
| crossing (once) | 556.4 s | 411.2 s | crossing 556 | 411 |

The figures moved little against their rows. The model bench's fit error against the check runs went from 0.3354 to 0.3337%, its Kvco error from 3.7547 to 3.7475%, the lock time from 2.224 to 2.228 µs, and its bandwidths, phase margin and window margin by at most 0.005%. The temperature bench's rule margin went from 4.034 to 4.039% and every other figure by at most 0.08%. The settle bench's lock estimate moved 0.008 mV, and its hold from 1.814 to 1.785 ps, the phase wander from 1.058 to 1.076 ps and the final offset from 0.444 to 0.452 ps, which is the settling run's own sensitivity to its start. The step bench's lock voltage moved 0.01 mV, with the spur from -71.5 to -73.0 dBc, the static phase error from -1.53 to -1.44 ps and the model's agreement from 1.10 to 0.97%, all far inside their rows, and its whole-macro run (1004 and 1016 s) keeps its form. The noise bench's random jitter stayed at 17.687 ps, the ring's shares moved by at most 0.1% and the phase buffers' at N = 16 by 3.4% of its 0.022 ps. The mismatch bench's lock voltage moved 0.01 mV, its spacing error went from 2.677 to 2.645 ps, the systematic spacing from 0.035 to 0.040 ps, and the duty figures by at most 0.01%. The crossing bench's figures moved by at most 0.011%.

We also tried running the points of one call one after another in a single transient, stepping the band pins and vctrl, to save each point's operating point. After a 40 mV step of vctrl or a band step from 4 to 7 at tt the period settled within 0.01% in about 0.6 ns, no faster than the operating point and RING_START. After the grid's 0.3 V steps it took over 1 ns (band 8 from 0.2 to 0.5 V was 0.03% off 1.1 ns after the step), because vi_stage's internal nodes and vbn settle that slowly, with the vctrl driver's 1 kΩ or 10 Ω alike. So the points keep a transient each.
