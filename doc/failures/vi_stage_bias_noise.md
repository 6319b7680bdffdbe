# vi_stage: bias noise sets the random jitter

The first noise estimate put random jitter at 17.7 ps at tt, against the specification's 4 ps. The ring's own devices give about 2 ps, close to the architecture's budget, but the noise of vi_stage and the bias, referred to vctrl, gives about 17 ps. That noise is about 150 nV/√Hz white at vctrl and 1.5 µV/√Hz at 1 kHz. Above the loop bandwidth it moves the ring through the full Kvco of 3.5 to 5.8 GHz/V.

## Cause

Most of it was in the part of the starving current that vctrl does not set. In a `.noise` run of cgm_bias and vi_stage at tt and N = 16's lock voltage (output vbn - vbp), at 1 MHz vi_stage's diode pair Nb0 and Nb1, which sets vpt for the nine Nbase units, gave 35% of the output noise power and cgm_bias's devices and resistors 43%. The base current carries that noise into vbn with no gain from vctrl to divide it by. Of the rest, po gave 6%, the vbn diodes 5% and the V-to-I resistor 2%.

## Referral check

Before the redesign we checked the bench's referral by hand at tt, outside CI. At N = 16's pick (band 9, vctrl 356.6 mV) we put small DC currents where the noise sources sit and compared short runs of the loaded ring, as the ISF run has it, with what the bench's referral predicts: the change of vbn - vbp in the cgm_bias and vi_stage deck, over that deck's gain from vctrl (0.250), times the ring's slope measured 5 mV either side (5.24 GHz/V).

| Current | Measured | Predicted | Ratio |
|---|---|---|---|
| 50 nA beside Nb0 | 16.788 MHz | 16.785 MHz | 1.0002 |
| 400 nA into iref | 16.367 MHz | 16.366 MHz | 1.0001 |
| 400 nA into vbn | 16.292 MHz | 16.290 MHz | 1.0001 |
| 400 nA out of vbp | 8.480 MHz | 9.870 MHz | 0.859 |

So the referral holds for every source that acts through the starving current. A source that moves vbp alone (the n-side copies Nmir and the p diodes Ndp) is overstated by 14% in amplitude, which is conservative and worth about 1% of the total. The bench's Kvco from its tuning curve read 5.53 GHz/V at this point, 5.5% above the local slope.

## Attempts

Attempt 3 is on the main line, with the step run's hold of the filtered line described at the end of this note. Each jitter below is the vi_stage and bias row of the noise bench at tt unless it says otherwise, worst of N = 12, 14 and 16, on the schematics. The quick estimates came from the new vctrl-referred spectrum through the loop transfer of the earlier tt run, by hand.

| Attempt | What changed | vi_stage and bias | Source |
|---|---|---|---|
| 0 | as first drawn | 17.49 ps (N = 14) | noise bench at tt, whole run |
| 1 | RC filter between vpt and the gates it drives, 0.2 to 1 MΩ with 1 to 4 pF | 7.8 to 8.5 ps | quick estimates |
| 2 | filter of 2 MΩ and 2 pF on the Nbase gates alone, po as four units like its copies, the V-to-I resistor 8.25 kΩ, the reference branch four units | 6.53 ps (N = 12) | noise bench at tt on 57a957a |
| 3 | attempt 2 drawn again on the main line with 2 MΩ and 2.5 pF, no power-down clamp on the filtered line | 6.25 ps at ss_hot (N = 12) | noise bench at ss_hot, on a branch with this filter and another loop filter |

Attempt 1 was not run through the whole noise bench, to save its 15 CPU minutes, since the quick estimate of attempt 0 read the bench's own 17.49 ps.

The filter takes out the diodes and cgm_bias. What is left is the vctrl path itself, and the copy ratio of four made po's noise four times its own share. With po as four units the copy is one to one, and the resistor's noise voltage halves. A filter of 1 MΩ with 4 pF gave the same figure within 0.1 ps, and taking the input stage's bias onto the filter changed nothing, so it stays on vpt.

## Attempt 2, on the branch bias-filter

Attempt 2 stands on the branch bias-filter (57a957a) and not on the main line, since it leaves the two open points at the end of this section. There the Nbase gates sit on vptf, which follows vpt through 2 MΩ and holds 2 pF to vdd, a pole near 40 kHz. A new pin, preset, closes an slvt switch across the resistor while the controller holds vctrl at preset, so the bias settles for the band search at vpt itself. The reference branch has four units (20 µA) so that it slews the capacitor quickly. The resistor carries only the Nbase gates' leakage, so at tt the DC point hardly moves. The vco bench at tt on 57a957a met the committed table within 0.3% at 109 of its 112 points (mean -0.03%), and band 12 read 0.36 to 0.79% high at the top three points. The supply current rises by about 45 µA.

The leakage grows with heat. In a DC run of cgm_bias and vi_stage at ss_hot it lifts vptf 6.6 mV above vpt through the resistor's 2.4 MΩ there, and vbn falls 4.0 mV, against 0.1 mV at tt and 0.01 mV at ff_cold. The ring fits, which run with preset low, then picked bands one step higher at ss_hot (7, 10 and 13 against 6, 9 and 12), while the band search, with the filter bypassed, does not see the shift and the loop must take it up over the filter's 5 µs after release. This is open. A 200 kΩ resistor with 4 pF lifts vptf only 0.67 mV at ss_hot and gives about 6.7 ps at tt by the quick estimate, but its start-up with the larger capacitor has not been run.

In a hand deck of cgm_bias and vi_stage with four ring stages as load, from power-down, the unit current settled within 2% 68 and 102 ns and within 0.3% 83 and 129 ns after pd was released with preset high, at tt and ss_hot. The first drawing took 24 and 39 ns to 0.3%. That leaves 70 ns of the 0.2 µs that the lock budget gives the bias. With an rvt switch of eight fins it took 135 ns at tt. ff_cold gave no operating point in power-down in that deck, for either drawing.

The noise bench on 57a957a now gives 6.53, 7.44 and 5.99 ps for vi_stage and its bias at tt, ss_hot and ff_cold, and 7.07, 8.59 and 6.44 ps in all, which still misses the 4 ps row. It is the shot noise of the starving current's own path, the vbn diodes, the Nbase and Npm units and po, seen through a Kvco of 4 to 5.8 GHz/V. More current or a lower Kvco would move it, and neither fits this stage alone.

The step bench at tt on 57a957a failed: in its lock run the feedback edges came about 5.9 ns apart instead of 4 ns, so the ring ran near 2.7 GHz and vctrl climbed from 358 to 513 mV, and the bench found 3 of its 5 edges. The whole run before this change passed there. The cause is not confirmed. A likely one is the step run's start with uic from the ring fit's node voltages, which leaves out vdd: Cf then starts with no charge from vdd, the supply's first step lifts vptf by most of 0.7 V, and the 2 MΩ lets it back down only over microseconds, with the base units off. No run has checked this yet. The settle bench was not run.

## Attempt 3, drawn again

The branch is lost, so we drew attempt 2 again from the description above, on the schematic of vi_stage. This section describes that drawing, which is now on the main line. The Nbase gates sit on vptf, which follows vpt through Rf and holds Cf to vdd. An slvt switch of eight fins closes across Rf while preset is high. The controller holds preset high in power-down too, so vptf is tied to vpt there and the clamp on vpt pulls both to vdd. The reference branch (b0 and b1), po and the V-to-I resistor are as in attempt 2. The pin preset runs through the vco level and the macro to the macro's preset pin, and every bench deck that holds vi_stage or vco drives it low, since the ring fits, the vco bench, the noise bench and the mismatch bench all stand for the running loop.

### Leakage

The 6.6 mV on the branch did not come from the Nbase gates. In a DC run by hand of cgm_bias and vi_stage with the four ring stages at band 8 as the vi_stage bench has them, vctrl at 0.35 V, and the filter at 2 MΩ and 2 pF, the gate leakage alone lifted vptf 0.032 mV at ss_hot and moved vbn by -0.020 mV, about 13 pA through the resistor. With a power-down clamp on vptf added to that deck (an rvt pmos of four fins at 20 nm from vdd, gated by pd's complement, as vpt has), vptf rose 7.9 mV and vbn fell 4.8 mV at ss_hot, 0.10 and 0.07 mV at tt, and 0.003 mV at ff_cold, close to the branch's 6.6, 4.0, 0.1 and 0.01 mV. So the branch most likely had such a clamp, whose off current at 125 °C flows through the resistor. The branch itself can't be checked. We put no clamp on vptf.

With Rf at 2 MΩ and Cf at 2.5 pF the filter's pole lies at 31.8 kHz at nominal R and C, 22.1 kHz with both 20% high (ss_hot) and 49.7 kHz with both 20% low (ff_cold), so it stays below the architecture's 50 kHz at every corner. Cf grew from 2 pF for that last corner. The DC check on 500ece6 (the same vi_stage as every run below), preset low against high, gave these shifts.

| Corner | vptf, low less high | vbn, low less high |
|---|---|---|
| tt | +0.012 mV | -0.009 mV |
| ss_hot | +0.038 mV | -0.023 mV |
| ff_cold | 0.000 mV | 0.000 mV |

That is 0.023 mV at 125 °C against the 0.5 mV limit.

### Start from power-down

In a deck by hand of cgm_bias and vi_stage with four ring stages held static at band 8 as load, pd released at 5 ns with preset high, vctrl at 0.35 V, uic from 0 V and Gear's method, the unit current of a ring starving device came within 2% of its end value 82.6 ns after the release at tt and 124.2 ns at ss_hot, and within 0.3% at 100.7 and 157.3 ns. That is inside the 0.2 µs that the lock budget gives the bias, but ss_hot keeps only 43 ns of it for the 0.3% figure. This deck was not run at ff_cold. A uic start from 0 V gives Cf the power-down state by itself, since vdd and vptf start together.

The model bench's start-up deck now holds vi_stage with preset high beside cgm_bias, the pump and the filter, and the bias start it reports is the later of iref's gate line and vdd less vptf coming within 1% of their end values. Its run is below.

### The step run's start

The step run starts the macro with uic from the ring fit's node voltages, and the snapshot leaves out the nodes that sources drive, vdd among them. Under uic vdd then starts at 0 V. A deck by hand at tt showed the effect: cgm_bias and vi_stage with four static ring stages, vctrl at 0.35 V and preset low, started with uic from the .ic lines of its own operating point less vdd, pd, preset and vctrl. vptf jumped to 1.031 V on the first step and was still at 1.025 V after 40 ns, and the ring unit's current stood at 5.14 µA against 10.42 µA at the operating point, with only the vctrl part left. The same start with vdd's level added to the .ic held vptf at 0.331 V and gave 10.40 µA after 40 ns. So the branch's lock run most likely lost its base current this way, and its ring then ran slow. The step run now gives vdd its level in the .ic. The circuit is unchanged for it.

### Runs

The vco bench's first run on cae6c32 stopped at tt: its transient's operating point failed on KLU ("timestep too small" on pd). A copy of its deck by hand passed the operating point without KLU, and with KLU once the guess on vptf was left out, so the bench's guesses now leave out vptf, which the operating point solves from vpt through Rf.

The figures below come from a run of `signoff run` on a branch that held this filter and also the loop filter of the note "Loop filter: the resistor and the pump give too much jitter through Kvco", beside other runs on this machine (schematic). That loop filter is not on the main line. The figures named here depend on the bias filter and not on the loop filter, except where a line says so.

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco bench, every row | met, 1.617 to 6.183 GHz, overlap 845.7 MHz | not finished | met |
| model bench, bias start from 0 V (bias_start_ns) | 78.6 ns | 124.3 ns | 47.1 ns |
| model bench, start wait left (model_start_wait, with the faster preset of the loop filter's branch) | 270.3 ns | 158.8 ns | 358.6 ns |
| step bench, count error and lock | 0, locked | 0, locked | 0, locked |
| noise bench, vi_stage and bias, worst N | not finished | 6.25 ps | not finished |
| mismatch bench, worst spacing (phase_spacing) | 3.12 ps | 2.94 ps | 3.34 ps |

So the step run locks again at every corner with vdd in its .ic. The bias start at ss_hot is 124.3 ns against 36.9 ns before, inside the 200 ns of the lock budget. The mismatch bench's worst spacing rose from 2.64 to 3.12 ps at tt and from 2.75 to 3.34 ps at ff_cold and fell from 3.28 to 2.94 ps at ss_hot. The mismatch bench draws every seed's offsets in vi_stage too, and po and the reference branch now have four units each, so the seeds' offsets fall on other devices. The row was missed before and stays in `signoff/pending`.

### The step bench with the filter alone

We then ran the step bench on attempt 3 alone, on the main line's loop filter and pump (`signoff sim` beside one other run, schematic). It fails model_agreement at both corners it ran, and the whole-macro run holds a large static offset.

| Figure | tt | ff_cold | Whole run of a03ab5c, first drawing |
|---|---|---|---|
| step.model_error_pct (model_agreement, at most 20%) | 28.45 | 50.93 | 0.97 and 0.83 |
| step.static_phase_error_ps (stretch, at most 10 ps) | 14.85 | 28.48 | -1.44 and -0.27 |
| step.spur_dbc (reference_spur, at most -32 dBc) | -51.1 | -43.4 | -73.0 and -72.0 |
| step.correction_pct (step_sign, at least 5%) | 67.8 | 81.3 | 54.6 and 58.4 |
| step.count_error (step_count) | 0 | 0 | 0 and 0 |

So the lock run's start no longer loses the base current, but the locked macro pumps a net current every cycle. A static offset of 15 to 28 ps means the loop holds vctrl against something that drifts or leaks, and the larger correction says the loop also answers the step faster than the model of the same fit. The filter's pole at 32 kHz has a time constant of 5 µs, so any error in vptf at the snapshot decays over the whole run. The step run takes vptf from the ring fit's snapshot, while the fit's runs themselves start from an operating point, so we looked at vptf's start first. The tt run took 1118 CPU s and the ff_cold run 1287 CPU s.

A copy of the step bench's tt deck from that run, run by hand with vctrl, vptf, vpt, vbn, vbp, iref, the filter's zero node and vdum written out (1 CPU thread, outside CI), shows what goes wrong. The snapshot gives vptf 330.739 mV, and vpt settles at 330.727 mV, but vptf averages 330.954 mV over the first 2 ns of the uic start and stays there. Over those 2 ns vpt averages 343 mV and vbn 433 mV, against 330.7 and 445.2 mV later, so the other bias nodes are still moving to their levels, and most likely they couple vptf up through the base units' gate capacitance. We did not check that path by a separate run. Rf and Cf then hold that error of 0.23 mV for their 5 µs, so the ring runs slightly off the frequency the fit predicted, and the loop spends the whole run walking vctrl and C1 to the new lock point. The zero node rises 0.09 mV over the first 30 ns, about 28 nA into C1, which needs the net pump time that the static offset shows.

We first planned to hold preset high for the step run's first nanosecond. preset also closes the pump's preset switch, though, which would pull vctrl and C1 towards the preset voltage, so the bench holds the filtered line itself.

### The step run's hold

The step run now holds vptf at the snapshot's value through a bench switch (100 Ω on, 1 PΩ off) for its first 2 ns, and then lets it go (`loop.filter_hold`). The circuit is unchanged for it. The jump does not come from slow coupling. In the hand run above vptf was already 330.963 mV at the first time point of 10 fs, while vpt stood at 614 mV and vbp at 743 mV against their snapshot values of 330.7 and 227.6 mV. Under uic the nodes that only device charge holds start away from the snapshot, and their first step couples into Cf. The same deck by hand with the hold (10.8 CPU minutes, loop open) gave vptf 330.963 mV at 10 fs, 330.745 mV at 1 ns, and 330.739 mV from 2 ns to the end at 30 ns, with vpt at 330.73 mV from 5 ns on.

The mismatch bench's seed runs start from an operating point that holds the snapshot's ring and divider nodes, with no uic, so the operating point solves vptf from vpt through Rf. They need no hold. The settling run starts with preset high, so the bypass ties vptf to vpt there.

The whole run of 1840b95 (`signoff run` on the schematics, with one other run on the machine for part of it) then held the filter, the current path of the note "vi_stage: the starving current's own noise sets the random jitter", the ring of the note "Ring: its own phase noise at ss_hot" and the loop filter of the note "Loop filter: the resistor and the pump give too much jitter through Kvco".

| Figure | tt | ss_hot | ff_cold | Whole run of a03ab5c, first drawing |
|---|---|---|---|---|
| step.model_error_pct (model_agreement, at most 20%) | 6.11 | 5.45 | 8.06 | 0.97, 1.40, 0.83 |
| step.static_phase_error_ps (stretch, at most 10 ps) | -1.41 | -3.19 | -0.87 | -1.44, -2.68, -0.27 |
| step.spur_dbc (reference_spur, at most -32 dBc) | -73.1 | -67.5 | -69.1 | -73.0, -78.1, -72.0 |
| step.count_error (step_count) | 0 | 0 | 0 | 0, 0, 0 |
| model.bias_start_ns (bias_start, own row, at most 200 ns) | 79.1 | 125.0 | 47.5 | 23.5, 36.9, 12.0 |
| noise, vi_stage and bias, worst N | 2.30 | 2.22 | 2.28 | 17.5, 17.0, 15.9 |

So the step bench passes again at every corner, and the static offset is back near the first drawing's. The model's agreement is 5 to 8% against about 1% before. The loop filter changed in the same run, and we did not split the two by a separate run.
