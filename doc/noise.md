# Noise budget (an estimate)

ngspice has no periodic noise analysis, and its devices are silent in a transient, so datring's random jitter cannot be simulated directly. The noise bench (`benches/noise.py`, figures noise.*) estimates it instead from the ring's impulse sensitivity function (ISF), measured with charge kicks in a transient, and from `.noise` of each block at its bias points, combined through the loop's exact open-loop gain. Every figure it prints is an estimate from the schematics, and the jitter of a noiseless transient is never reported as random jitter.

## Operating point

The bench runs the first part of the settle bench's ring fit, the same function with the same decks (`loop.band_fit`). Bands 0, 8 and 15 at the preset voltage give the band curve, and band 8 at both window edges the tuning curve. It runs no f(vctrl) table, since it needs only the controller's pick. At each of N = 12, 14 and 16 the controller's count rule gives the reachable bands, and the one whose lock point lies nearer the window's edge is taken, with the trim from the controller's table. Kvco is the tuning curve's slope at the lock point. The pump current, the PFD's reset pulse and delay and the filter values come from the model bench's block runs at the same corner, and the divider delay from the ISF run at N = 16. The loop gain is `tables.open_loop`, the same function that gives the model bench its bandwidth and phase margin.

## Ring

The loaded ring (phase buffers with their lane loads, tap buffers and the divider, as in the ring fits) runs at each mode's band and lock voltage. After three settled periods it gets 20 current pulses of 1 fC, each 4 ps wide, into p0, one every 1.382 periods. The fraction 0.382 spreads the kick phases over the cycle as the golden one does. 20 is the lower end of the specification's 20 to 50 kicks. The edges of all eight ring nodes are pooled into one phase line between kicks, from 0.4 periods after a kick to the next, and a kick's phase shift is the jump between the lines before and after it. The sensitivity Γ/qmax is that shift over the charge, in rad/C. qmax cancels in the phase noise, so it is not measured.

Kicks 0.618 periods apart did not settle (see the failure note on ISF kick spacing), and a 4 ps maximum step instead of 2 ps saved no time, since the ring's edges set the step.

Stage 0 is then frozen at 8 points of one cycle. Its inputs, outputs and starving gates are held at the transient's voltages by noiseless sources, and `.noise` gives the short-circuit current noise into p0 at each point. The white floor and the flicker excess above it are split per point. A current i(t) into a node moves the phase as dφ/dt = Γ(ω0 t)/qmax · i(t), so white noise folds through the whole ISF and flicker through its mean:

S_φ(f) = 8 · [mean(s² S_white) + mean(s √S_flicker(f))²] / (2πf)²

with s = Γ/qmax at each frozen point, single-sided densities, and L(f) = S_φ/2. This is Hajimiri's form, counted once for each of the eight ring nodes as uncorrelated sources.

For each mode the bench also prints three figures of the free-running ring, which no row judges.

| Figure | What it is |
|---|---|
| noise.nN_ring_free_1mhz_dbc | L at 1 MHz, read from S_φ in log-log between the offsets of the grid |
| noise.nN_ring_power_mw | Power of the ring with its vi_stage at the mode's band and lock voltage, from their own supply in the ISF run, averaged over the whole periods of p0 before the first kick |
| noise.nN_ring_fom_db | FoM = -L(1 MHz) + 20 log10(f0/1 MHz) - 10 log10(P/1 mW), with f0 the ISF run's frequency |

The ring and vi_stage sit on a supply of their own in the ISF run only so that their current can be read. The kicks go into p0 from ground and not through that supply.

## Divider, PFD and phase buffers

These blocks pass edges, so their noise counts only while a node switches. The bench follows the edge that matters back through the cell, from the output's crossing of vdd/2 to the cell's input. At each node the cause is the input that crossed last before it, among the gates of the node's channel-connected transistors and the far ends of its resistors. Each node on the path is then frozen at its switching point. Every other node of the cell is held at the transient's voltage at that moment, through 1 mΩ from a noiseless source. The node itself is fed by a noiseless current source with the current that charged it in the transient (the current its own holding source took), so it sits at its switching voltage on its own impedance, and `.noise` from 1 kHz to 10 THz gives its noise voltage S_v.

The edges sample that voltage once a period, so its noise above half the edge rate folds down. At an offset f the timing error density is

S_t(f) = [S_v(f) + Σ_k (S_v(k·fs - f) + S_v(k·fs + f))] / slew²

with fs the edge rate and slew the node's dv/dt at its crossing in the transient. The sum must have fallen to under 1% beyond the sweep's end. The nodes of a path add as independent sources.

| Block | Transient | Edges | Into the output |
|---|---|---|---|
| Divider (tspc_div2 and div678) | the ISF run of each mode, clocked by tap0 | fb's rise, through 6 nodes | timing at the reference (fs = 250 MHz), low-passed by N·G/(1+G) like the reference |
| PFD | its own run driving the pump, bias and cp_buffer, ref and fb rising together through 100 Ω with 20 ps edges, nominal trim, vctrl at preset | up's and dn's rises whole, and their falls without the switchings the two share, 20 switchings in all | as the divider |
| Phase buffer 0 | the ISF run of each mode, the last edges before the first kick | the worse of ph0's rise and fall | timing at the output (fs = the ring's frequency), added directly |

These figures are rough. The held neighbours are AC ground to the frozen node, so coupling through them is left out. The whole bandwidth of the node's noise folds in, though the edge passes the switching point in a few picoseconds and averages some of it away, which makes the figures high. The tap buffer ahead of the divider is not counted, and phase buffer 0 stands for all eight.

## Loop

| Source | `.noise` deck | Into the loop |
|---|---|---|
| Ring devices | stage 0 frozen at 8 points, current into p0 | through the ISF, high-passed by 1/(1+G) |
| vi_stage and bias | cgm_bias and vi_stage, output vbn - vbp referred to vctrl | 2π·Kvco/s through 1/(1+G) |
| Pump with bias and cp_buffer | up and dn both on, vctrl held, current into vctrl | times the filter impedance, then as vctrl |
| Loop filter resistor | loop_filter alone, open-circuit voltage at vctrl | as vctrl |
| Reference | a -150 dBc/Hz floor, assumed | low-passed by N·G/(1+G) |
| Divider | each node of fb's rising edge at its switching point | timing at the reference, low-passed by N·G/(1+G) |
| PFD | each node of up's and dn's edges at its switching point | as the divider |
| Phase buffer | each node of ph0's edge at its switching point | timing at the output, not shaped by the loop |

The pump conducts only during the PFD's reset pulse, so its white noise is scaled by the pulse's duty cycle and its flicker, slow against the reference, by the square. Every `.noise` deck runs on the default solver.

Each source's output phase noise is integrated from 10 kHz to 100 MHz into rms jitter at the output period. noise.rj_ps is the root sum of squares of the sources, worst of N = 12, 14 and 16. noise.nN_divider_pfd_buffer_ps is the root sum of squares of the divider, the PFD and the phase buffer, against the architecture's 0.4 ps for the three. The run folder holds `noise_sources.csv` (each source's jitter and share by ratio), `noise_budget.csv` (each budget line's jitter, budget and excess by ratio) and `phase_noise_N.csv` (each source's L(f) and the free-running ring's), and `make phase-noise-plot NOISE_RUN=folder` draws the N = 16 table into `doc/plots/phase_noise.png`.

## Checks by hand

`python3 benches/noise.py --corner tt --linearity` runs the N = 16 ISF again at half the charge, kicked at the same times, and compares each half-charge kick with the full-charge ISF at its own phase. Run by hand at tt on e50780f, it moved the ISF's rms by -0.61%, so 1 fC kicks are linear in the rms. Kick by kick, a half-charge kick differed from the full-charge ISF at its own phase by up to 10.2% of the peak, on the steep parts of the ISF between the 20 kick phases. The largest phase shift of a 1 fC kick was 0.077 rad.

## Results

The figures below come from the noise bench in the whole run of 1840b95 (`signoff run` on the schematics), with the bias filter, the eight-times current path, the ring at 1.5 times its current and the loop filter at 2.95 kΩ, 24 pF and 0.24 pF. They are estimates. The specification's random_jitter row (at most 4 ps) is met at every corner, and its stretch row (3 ps) is missed at ss_hot.

| Figure | tt | ss_hot | ff_cold | First drawing, e50780f |
|---|---|---|---|---|
| noise.rj_ps, worst of N = 12, 14, 16 | 2.91 (N = 12) | 3.09 (N = 12) | 2.76 (N = 12) | 17.69, 17.51, 16.09 |
| Ring devices | 1.50 | 1.88 | 1.30 | 2.11, 3.90, 1.77 |
| vi_stage and bias | 2.30 | 2.22 | 2.28 | 17.49, 16.95, 15.92 |
| Pump with bias and cp_buffer | 0.54 | 0.57 | 0.49 | 1.06, 1.14, 0.93 |
| Loop filter resistor | 0.78 | 0.82 | 0.67 | 1.51, 1.61, 1.30 |
| Reference at -150 dBc/Hz | 0.12 | 0.12 | 0.12 | 0.12, 0.12, 0.12 |
| Divider | 0.060 | 0.096 | 0.040 | 0.061, 0.102, 0.038 |
| PFD | 0.154 | 0.241 | 0.110 | 0.155, 0.246, 0.106 |
| Phase buffer | 0.030 | 0.037 | 0.019 | 0.030, 0.040, 0.020 |
| Divider, PFD and phase buffer together | 0.168 | 0.261 | 0.119 | 0.168, 0.269, 0.113 |
| Free-running ring at 1 MHz, N = 16 (dBc/Hz) | -86.1 | -85.7 | -87.5 | -84.2, -77.7, -85.3 |
| ISF rms, N = 16 (rad/fC) | 0.0237 | 0.0230 | 0.0198 | 0.0347, 0.0335, 0.0288 |

The jitter is in ps, and each source's row is its worst over the three ratios. The bench also prints each source against its line of the architecture's jitter budget (Spacing, duty cycle, jitter and power budgets) at each ratio, with how far it is over, and writes `noise_budget.csv`. In this run every line is within its budget except the reference's, which is 0.11 to 0.12 ps against 0.1 ps. The free-running ring's power and figure of merit at 1 MHz are printed for each ratio too (nN_ring_power_mw, nN_ring_fom_db).

The paragraphs below describe the first drawing on e50780f. vi_stage and its bias gave 94 to 98% of the variance at every corner and ratio. The ring's own devices stayed near the architecture's 2 ps budget at tt and ff_cold, but not at ss_hot, where the free-running ring was 6 dB above its -84 dBc/Hz budget at 1 MHz. The filter resistor gave 1.3 to 1.6 ps. The divider, the PFD and the phase buffer together gave 0.11 to 0.27 ps against their 0.9 ps budget, the PFD the most. Its noise referred to the 250 MHz reference is about 2 dB above the assumed -150 dBc/Hz floor at tt.

Against the run with 24 kicks 1.618 periods apart (326c47c), the jitter of the pump, the filter, vi_stage and the reference is unchanged to every printed digit, and so are the total's worst ratio and its value to 0.01 ps at tt and ff_cold. The ring's jitter moved by -2 to +8% at tt and ff_cold, the most at ff_cold, N = 16. At ss_hot it rose from 3.58, 3.44 and 3.06 ps to 3.90, 3.86 and 3.77 ps at N = 12, 14 and 16, and the free-running ring at 1 MHz, N = 16 from -79.5 to -77.7 dBc/Hz. The stage's spectra are the same, so this comes from where the kicks fall on the ISF's narrow peak near the p0 rising edge, which the 8 frozen points sample. A run by hand at ss_hot, N = 16 with 40 kicks at the same spacing gave -77.5 dBc/Hz from the same stage spectra, so the 20 kicks agree with 40 there and the 24 did not. The ISF's rms at ss_hot, N = 16 is 0.0335 rad/fC from 20 kicks, 0.0396 from the 24 and 0.0402 from the 40, so the rms figure is the one that 20 kicks sample worst.

`doc/plots/phase_noise.png` shows each source's phase noise at the output at N = 16, from the tt run in the whole run of 1840b95 (`make phase-noise-plot`).

The bench took 11.4, 10.0 and 14.1 CPU minutes at tt, ss_hot and ff_cold (user and system time of `signoff sim`, from `/usr/bin/time`), 11.2, 9.9 and 13.9 of them in ngspice, on a machine shared with other simulations. It is still over the 4 minutes budgeted a corner. At tt the five ring-fit runs took 2.6 minutes, the three ISF transients 7.8 (about 17 CPU s a simulated ns of the loaded ring), the block runs and the ring, vi_stage, pump and filter `.noise` 0.4, and the divider, PFD and phase buffer 0.7. The fit's runs are the settle bench's and the 20 kicks are the specification's fewest, so the ISF's spacing is the one lever left, and closer kicks did not settle. Run by hand at tt on cd2aaf9, the bench took 968.5 ngspice CPU seconds, 14.6 to 20.6 minutes on the slower machine by the yardstick before and after it, with the fit at 206 s and the three ISF transients at 683 s. A larger trtol and leaving out the tap loads moved the divider's, the phase buffer's or the ring's jitter by more than a few percent and were not kept (note "Noise bench: run time of the ISF transients" in `doc/failures/`).
