# vi_stage: the starving current's own noise sets the random jitter

This design is on the main line, drawn again from the table under Design over the bias filter of the note "vi_stage: bias noise sets the random jitter" and the loop filter of the note "Loop filter: the resistor and the pump give too much jitter through Kvco". The commits named below are those of the lost branch it first stood on. In the whole run of 1840b95 (`signoff run` on the schematics) the noise bench's line for vi_stage and the bias reads 2.30, 2.22 and 2.28 ps at tt, ss_hot and ff_cold (worst N = 12), against 2.4 ps, and the random jitter in all 2.91, 3.09 and 2.76 ps against 4 ps. The vi_stage bench's slope rows held there too (window 12.2, 14.9 and 16.0%, centre 5.4, 8.5 and 5.3%).

With the bias filter on the base gates, the noise bench at tt gave 6.53 ps for vi_stage and its bias against the 2.4 ps of the architecture's budget (Spacing, duty cycle, jitter and power budgets), and 7.44 and 5.99 ps at ss_hot and ff_cold. The ring is a current-controlled oscillator, so the relative noise of the starving current sets this line whatever Kvco is. We now run the current path at eight times its first current, with the input stage at 16 times, and the noise bench's line reads 2.24, 2.18 and 2.24 ps at tt, ss_hot and ff_cold on the schematics.

## Design

vi_stage keeps its circuit. The drawing is k = 8 (58acc16, drawn again in 7ceb156). Every device that carries the starving current gets k times its first fins, and the V-to-I resistor is 8.25 kΩ / k, so the current per ring unit against vctrl stays as it was. The input stage gets 16 times its first fins.

| Devices | First drawing | k = 8 (58acc16) | k = 10 (752a4e1) | Why |
|---|---|---|---|---|
| Ndn, Nmir, Ndp, 8 each | 2 fins, 40n | 16 fins | 20 fins | the ring unit's density, so vbn and vbp copy as before |
| Nbase, 9 | 4 fins, 40n | 32 fins | 40 fins | same density as Nb1 |
| Npo, Npm, 4 each | 32 fins, 300n | 256 fins | 320 fins | same density, o stays near 0.30 V |
| Rvi | 8.25 kΩ | 1.03125 kΩ | 825 Ω | k times the current for the same x |
| tp, ip1, ip2, in1, in2, tn, top1, top2, md, mo | 12, 2, 2, 8, 8, 4, 4, 4, 4, 4 fins | 16 times | 16 times | the input stage's noise reaches vctrl undivided |

## Cause

The ring copies vbn and vbp, so a relative current noise ε in any device of the path moves the ring by the same ε. For one device ε² grows as (gm/I)·I_device/I², where I is the diodes' current. Scaling every device of the path by k at its current density therefore cuts its share by k. Halving gm/I would cut it by two more, but three things in this circuit stop that.

1. Ndn, Nmir and Ndp must sit at the ring unit's current density, or the unit current against vctrl moves with the corner. Their gm/I is the ring's.
2. po and pm set their gm/I through o. At 128 fins a unit (four times the density) o fell from 0.300 to 0.246 V at tt and the input stage lost gain, so the unit current fell 2.8% at tt and 5.6% at ss_hot below that of the drawing before this change.
3. Nbase at a longer channel, with Nb1 and the other vpt devices at the same length to keep the copy, runs out of drain voltage against vbn. At 80n the unit current fell 2.3% at tt and 4.6% at ss_hot, and at 120n 4.7% and 9.4%.

So the gain comes from current alone. The architecture's plan of half the gm/I at about eight times the current becomes eight to ten times the current at the gm/I we have, with the input stage at 16 times.

In a `.noise` deck of cgm_bias and vi_stage at tt on the drawing before this change (16cab2f), output vbn - vbp referred to vctrl at N = 16's lock voltage (356.7 mV), the shares at 8 MHz, near the loop's crossover, were these. At 1 MHz the filter resistor Rf gave 23% as well, but the loop takes most of that out.

| Source at 8 MHz | Share |
|---|---|
| vbn diodes Ndn | 24.2% |
| base units Nbase | 15.7% |
| pm, po | 13.3%, 12.2% |
| p-bank copy Nmir, p diodes Ndp | 9.1%, 6.4% |
| V-to-I resistor | 3.6% |
| input stage (mo, md, top1, top2, in1, in2, ip1) | 13.8% |

## Quick estimate

The quick estimate, run by hand outside CI on the schematic netlists, is the same deck at the model bench's lock voltages at tt (368.1, 341.8 and 356.7 mV for N = 12, 14 and 16), its vctrl-referred spectrum taken through `noise.vctrl_transfer` with the filter of 2.95 kΩ, 24 pF and 0.24 pF, Kvco at 5.5 GHz/V, 2.25 ns of loop delay and the pump current that gives a 7.8 MHz crossover. It reads 8.04, 9.64 and 6.88 ps at N = 12 for the drawing before this change at tt, ss_hot and ff_cold. The noise bench gave 6.53, 7.44 and 5.99 ps (worst of the three ratios) on 57a957a, whose filter had 2 pF against 2.5 pF here, so we scale each corner's quick figure by the bench's over the quick one of the first drawing. The quick figures keep the tt lock voltages and Kvco at every corner, so the scaled figures are rough. The unit current is the vi_stage bench's probe unit with the four ring stages as load, compared with the drawing before this change over the window. The supply current is that of the same DC deck at mid-window, with the bias and the four static ring stages.

| Attempt | What changed | Quick jitter, N = 12, tt / ss_hot / ff_cold | Scaled to the bench | Unit current against 16cab2f, worst over the window | Supply at mid-window, tt |
|---|---|---|---|---|---|
| 0 | before this change (16cab2f) | 8.04 / 9.64 / 6.88 ps | 6.53 / 7.44 / 5.99 ps | | 1435.7 µA |
| a | k = 8, input stage at four times, po and pm at 128 fins | 3.17 / - / - ps | 2.57 ps at tt | -2.8% tt, -5.6% ss_hot | 2913.0 µA |
| b | k = 8, input stage at four times, po and pm at 256 fins | 3.22 / 3.80 / 3.01 ps | 2.62 / 2.93 / 2.62 ps | -0.23% | 2924.9 µA |
| c | as b with Nb1, Nbase, tp, top1, top2, md and mo at 80n | 3.07 / 3.66 / 2.78 ps | 2.49 / 2.83 / 2.42 ps | -2.3% tt, -4.6% ss_hot | 2904.7 µA |
| 1 | k = 8, input stage at 16 times (58acc16) | 2.93 / 3.32 / 2.85 ps | 2.38 / 2.56 / 2.48 ps | -0.23% | 3102.3 µA |
| 2 | k = 10, input stage at 16 times (752a4e1) | 2.69 / 3.02 / 2.67 ps | 2.19 / 2.33 / 2.32 ps | -0.29% | 3514.7 µA |
| d | k = 12, input stage at 16 times | 2.52 / 2.81 / 2.54 ps | 2.05 / 2.17 / 2.21 ps | -0.36% | 3927.0 µA |

Attempts a to d were netlist edits of the quick deck and were not drawn. Attempts 1 and 2 are drawn.

## Runs

Each figure is the "vi_stage and bias" line of the noise bench on the schematics, worst of N = 12, 14 and 16 (N = 12 in each run here), with the bench's random jitter in all beside it.

| Attempt | Bench, corner, commit | vi_stage and bias | Random jitter | CPU |
|---|---|---|---|---|
| 1, k = 8 | noise, tt, 58acc16 | 2.24 ps (2.22 and 2.17 at N = 14 and 16) | 3.14 ps | 13.5 min |
| 2, k = 10 | noise, tt, 752a4e1 | 2.06 ps (2.04 and 1.99 at N = 14 and 16) | 3.01 ps | 13.4 min |
| 1, k = 8 | noise, ss_hot, 58acc16 | 2.18 ps (2.14 and 2.09) | 4.31 ps | 11.8 min |
| 2, k = 10 | noise, ss_hot, 752a4e1 | 1.99 ps (1.96 and 1.90) | 4.22 ps | 11.5 min |
| 1, k = 8 | noise, ff_cold, 58acc16 | 2.24 ps (2.24 and 2.20) | 2.96 ps | 15.9 min |

The bench read lower than the scaled quick estimate, by 6% at tt and 15% at ss_hot, at both k. Since eight times meets the line at tt and ss_hot, we keep it and took ten times back (7ceb156), which saves 412 µA at tt (0.29 mW). The random jitter in all still misses 4 ps at ss_hot, where the ring's own devices give 3.58 ps (N = 12) against their 2 ps line. That is the ring's lever in the architecture's plan and not this change.

The extra current at mid-window in the DC deck is 1667 µA at tt (1.17 mW at 0.7 V), 1358 µA at ss_hot (0.90 mW at 0.665 V) and 2124 µA at ff_cold (1.56 mW at 0.735 V), of which the input stage's 16 times takes 177 µA at tt. That is over the 0.5 to 0.75 mW that the architecture's plan expected, since the plan counted on half the gm/I to give part of the gain.

The vco bench at tt on 58acc16 met its rows (1.614 to 6.176 GHz, overlap 848 MHz, 22 units at 4 GHz, 1.687 mW at 4 GHz) in 14.7 CPU minutes. Its 112 points of f against vctrl lie within -0.49 to +0.28% of the committed table of the vco bench at tt (mean -0.13%, 104 within 0.3%), so the bands, the tuning plan and the trim table hold at tt. The worst points are at the window's bottom, band 13 at 0.2 V the lowest.

The vi_stage bench on 58acc16 met its rows at the three corners, and its deck ran by hand at both crossings, on 16cab2f as well for comparison. Each run took 11 to 14 CPU seconds.

| Corner | Slope spread over the window | Over its centre | Mid-window slope | Same on 16cab2f |
|---|---|---|---|---|
| tt | 11.95% | 5.37% | 14.87 µA/V | 11.91%, 5.37% |
| ss_hot | 14.91% | 8.44% | 11.48 µA/V | 15.03%, 8.59% |
| ff_cold | 15.90% | 5.34% | 19.14 µA/V | 15.86%, 5.34% |
| SS, 0.665 V, -40 °C, R and C -20%, by hand | 23.38% | 17.56% | 18.33 µA/V | 23.37%, 17.58% |
| FF, 0.665 V, 125 °C, R and C +20%, by hand | 61.00% | 12.93% | 12.55 µA/V | 60.73%, 12.90% |

At both crossings the slope misses its rows as it did before this change, within 0.3 points. That is the open headroom of po at the top of the window (note "vi_stage: slope rises at the top of the window at ss_hot"), not a new one.

In DC runs of the same deck the probe unit's current stays within 0.23% of the drawing before this change over the window at every corner and crossing (n unit -0.12 to -0.08% at tt, -0.23 to -0.14% at ss_hot, -0.06 to -0.04% at ff_cold, -0.08 to -0.05% at SS and -40 °C, -0.19 to -0.11% at FF and 125 °C, the p unit closer). At mid-window o sits at 0.300 V at tt and ss_hot and 0.224 V at SS and -40 °C, as before, so every device keeps its headroom. Eight times the base fins leak eight times as much through Rf. With preset low vptf sits 0.35 mV above vpt at ss_hot and 0.23 mV at FF and 125 °C, against 0.04 and 0.02 mV before, which stays under the 0.5 mV that the architecture allows vbn.

The ring_start bench on d1ced39 met its row, 0.29 cycles at tt and 0.34 at ss_hot (1.5 and 1.6 CPU minutes).

The diodes, the p-bank copies and the base units keep their number of units and their gm/I, so their share of the spacing should not move, since the specification gives each device the same sigma. The mismatch bench at tt bears this out. On 58acc16 it read a worst spacing of 3.06 ps (spacing sigma 0.896 ps), duty 47.21 to 50.89% and systematic spacing 0.041 ps, against 3.12 ps (0.916 ps), 47.17 to 50.95% and 0.040 ps on 16cab2f, 7.5 and 7.3 CPU minutes. The worst spacing misses its 2.5 ps row on both, which is the ring's and the buffers' open spacing budget.

The vco bench at ss_hot on d1ced39 met its rows as well (1.576 to 5.057 GHz, overlap 572 MHz, 25 units at 4 GHz, 1.343 mW at 4 GHz) in 14.2 CPU minutes. There is no committed table of the vco bench at ss_hot to hold its points against.

## What is left

The paragraphs below were written on the branch, before the ring's change of the note "Ring: its own phase noise at ss_hot" and before the step, settle and model benches and the characterisation ran on this design in the whole run of 1840b95.


The line is met at the three corners on the schematic. The random jitter in all still misses 4 ps at ss_hot (4.31 ps), where the ring's own devices give 3.58 ps. The current path costs 0.90 to 1.56 mW more than before over the corners, against the 0.5 to 0.75 mW the plan expected. A lower gm/I would need a vbn diode and base units that no longer match the ring's units or Nb1. We did not try degeneration or a separate long-channel diode for the base units in this change.

Not run on this change: the noise bench at the crossings, the vco bench at ff_cold, the step, settle and model benches, and `make characterise`. The settling of the bias from power-down with preset high matters here, since o now carries eight times the gate of po and pm and the input stage 16 times its fins. A hand deck of cgm_bias, vi_stage and four ring stages, released from power-down at tt, stopped on "timestep too small" at pd on both this drawing and the one before, so it gave no figure.
