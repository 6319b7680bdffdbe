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

The main line still has the first drawing. Each jitter below is the vi_stage and bias row of the noise bench at tt, worst of N = 12, 14 and 16, on the schematics. The quick estimates came from the new vctrl-referred spectrum through the loop transfer of the earlier tt run, by hand.

| Attempt | What changed | vi_stage and bias | Source |
|---|---|---|---|
| 0 | as first drawn | 17.49 ps (N = 14) | noise bench at tt, whole run |
| 1 | RC filter between vpt and the gates it drives, 0.2 to 1 MΩ with 1 to 4 pF | 7.8 to 8.5 ps | quick estimates |
| 2 | filter of 2 MΩ and 2 pF on the Nbase gates alone, po as four units like its copies, the V-to-I resistor 8.25 kΩ, the reference branch four units | 6.53 ps (N = 12) | noise bench at tt on 57a957a |

Attempt 1 was not run through the whole noise bench, to save its 15 CPU minutes, since the quick estimate of attempt 0 read the bench's own 17.49 ps.

The filter takes out the diodes and cgm_bias. What is left is the vctrl path itself, and the copy ratio of four made po's noise four times its own share. With po as four units the copy is one to one, and the resistor's noise voltage halves. A filter of 1 MΩ with 4 pF gave the same figure within 0.1 ps, and taking the input stage's bias onto the filter changed nothing, so it stays on vpt.

## Attempt 2, on the branch bias-filter

Attempt 2 stands on the branch bias-filter (57a957a) and not on the main line, since it leaves the two open points at the end of this section. There the Nbase gates sit on vptf, which follows vpt through 2 MΩ and holds 2 pF to vdd, a pole near 40 kHz. A new pin, preset, closes an slvt switch across the resistor while the controller holds vctrl at preset, so the bias settles for the band search at vpt itself. The reference branch has four units (20 µA) so that it slews the capacitor quickly. The resistor carries only the Nbase gates' leakage, so at tt the DC point hardly moves. The vco bench at tt on 57a957a met the committed table within 0.3% at 109 of its 112 points (mean -0.03%), and band 12 read 0.36 to 0.79% high at the top three points. The supply current rises by about 45 µA.

The leakage grows with heat. In a DC run of cgm_bias and vi_stage at ss_hot it lifts vptf 6.6 mV above vpt through the resistor's 2.4 MΩ there, and vbn falls 4.0 mV, against 0.1 mV at tt and 0.01 mV at ff_cold. The ring fits, which run with preset low, then picked bands one step higher at ss_hot (7, 10 and 13 against 6, 9 and 12), while the band search, with the filter bypassed, does not see the shift and the loop must take it up over the filter's 5 µs after release. This is open. A 200 kΩ resistor with 4 pF lifts vptf only 0.67 mV at ss_hot and gives about 6.7 ps at tt by the quick estimate, but its start-up with the larger capacitor has not been run.

In a hand deck of cgm_bias and vi_stage with four ring stages as load, from power-down, the unit current settled within 2% 68 and 102 ns and within 0.3% 83 and 129 ns after pd was released with preset high, at tt and ss_hot. The first drawing took 24 and 39 ns to 0.3%. That leaves 70 ns of the 0.2 µs that the lock budget gives the bias. With an rvt switch of eight fins it took 135 ns at tt. ff_cold gave no operating point in power-down in that deck, for either drawing.

The noise bench on 57a957a now gives 6.53, 7.44 and 5.99 ps for vi_stage and its bias at tt, ss_hot and ff_cold, and 7.07, 8.59 and 6.44 ps in all, which still misses the 4 ps row. It is the shot noise of the starving current's own path, the vbn diodes, the Nbase and Npm units and po, seen through a Kvco of 4 to 5.8 GHz/V. More current or a lower Kvco would move it, and neither fits this stage alone.

The step bench at tt on 57a957a failed: in its lock run the feedback edges came about 5.9 ns apart instead of 4 ns, so the ring ran near 2.7 GHz and vctrl climbed from 358 to 513 mV, and the bench found 3 of its 5 edges. The whole run before this change passed there. The cause is not confirmed. A likely one is the step run's start with uic from the ring fit's node voltages, which leaves out vdd: Cf then starts with no charge from vdd, the supply's first step lifts vptf by most of 0.7 V, and the 2 MΩ lets it back down only over microseconds, with the base units off. No run has checked this yet. The settle bench was not run.
