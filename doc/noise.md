# Noise budget (an estimate)

ngspice has no periodic noise analysis, and its devices are silent in a transient, so datring's random jitter cannot be simulated directly. The noise bench (`benches/noise.py`, figures noise.*) estimates it instead from the ring's impulse sensitivity function (ISF), measured with charge kicks in a transient, and from `.noise` of each block at its bias point, combined through the loop's exact open-loop gain. Every figure it prints is an estimate from the schematics, and the jitter of a noiseless transient is never reported as random jitter.

## Operating point

The bench fits the ring as the settle bench does. Bands 0, 8 and 15 at the preset voltage give the band curve, and band 8 at both window edges the tuning curve. At each of N = 12, 14 and 16 the controller's count rule gives the reachable bands, and the one whose lock point lies nearer the window's edge is taken, with the trim from the controller's table. Kvco is the tuning curve's slope at the lock point. The pump current, the PFD's reset pulse and delay and the filter values come from the model bench's block runs at the same corner, and the divider delay from the ISF run at N = 16. The loop gain is `tables.open_loop`, the same function that gives the model bench its bandwidth and phase margin.

## Ring

The loaded ring (phase buffers with their lane loads, tap buffers and the divider, as in the ring fits) runs at each mode's band and lock voltage. After three settled periods it gets 24 current pulses of 1 fC, each 4 ps wide, into p0, one every 1.618 periods so that the kick phases spread over the cycle. The edges of all eight ring nodes are pooled into one phase line between kicks, and a kick's phase shift is the jump between the lines before and after it. The sensitivity Γ/qmax is that shift over the charge, in rad/C. qmax cancels in the phase noise, so it is not measured.

Stage 0 is then frozen at 8 points of one cycle. Its inputs, outputs and starving gates are held at the transient's voltages by noiseless sources, and `.noise` gives the short-circuit current noise into p0 at each point. The white floor and the flicker excess above it are split per point. A current i(t) into a node moves the phase as dφ/dt = Γ(ω0 t)/qmax · i(t), so white noise folds through the whole ISF and flicker through its mean:

S_φ(f) = 8 · [mean(s² S_white) + mean(s √S_flicker(f))²] / (2πf)²

with s = Γ/qmax at each frozen point, single-sided densities, and L(f) = S_φ/2. This is Hajimiri's form, counted once for each of the eight ring nodes as uncorrelated sources.

## Loop

| Source | `.noise` deck | Into the loop |
|---|---|---|
| Ring devices | stage 0 frozen at 8 points, current into p0 | through the ISF, high-passed by 1/(1+G) |
| vi_stage and bias | cgm_bias and vi_stage, output vbn - vbp referred to vctrl | 2π·Kvco/s through 1/(1+G) |
| Pump with bias and cp_buffer | up and dn both on, vctrl held, current into vctrl | times the filter impedance, then as vctrl |
| Loop filter resistor | loop_filter alone, open-circuit voltage at vctrl | as vctrl |
| Reference | a -150 dBc/Hz floor, assumed | low-passed by N·G/(1+G) |

The pump conducts only during the PFD's reset pulse, so its white noise is scaled by the pulse's duty cycle and its flicker, slow against the reference, by the square. Every `.noise` deck runs on the default solver. The divider, the PFD and the phase buffers are not yet estimated.

Each source's output phase noise is integrated from 10 kHz to 100 MHz into rms jitter at the output period. noise.rj_ps is the root sum of squares of the sources, worst of N = 12, 14 and 16. The run folder holds `noise_sources.csv` (each source's jitter and share by ratio) and `phase_noise_N.csv` (each source's L(f) and the free-running ring's), and `make phase-noise-plot NOISE_RUN=folder` draws the N = 16 table into `doc/plots/phase_noise.png`.

## Checks by hand

`python3 benches/noise.py --corner tt --linearity` runs the N = 16 ISF again at half the charge, kicked at the same times, and compares each half-charge kick with the full-charge ISF at its own phase.

## Results

The figures below come from `signoff sim signoff/datring.toml noise --corner CORNER -j 1` on 326c47c, on the schematics. They are estimates, and the specification's random_jitter row (at most 4 ps) and its stretch row (3 ps) are missed at every corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| noise.rj_ps, worst of N = 12, 14, 16 | 17.69 (N = 14) | 17.44 (N = 12) | 16.09 (N = 12) |
| Ring devices, worst ratio | 2.03 | 3.58 | 1.71 |
| vi_stage and bias | 17.49 | 16.95 | 15.92 |
| Pump with bias and cp_buffer | 1.06 | 1.14 | 0.93 |
| Loop filter resistor | 1.51 | 1.61 | 1.30 |
| Reference at -150 dBc/Hz | 0.12 | 0.12 | 0.12 |
| Free-running ring at 1 MHz, N = 16 (dBc/Hz) | -84.1 | -79.5 | -86.1 |
| ISF rms, N = 16 (rad/fC) | 0.0344 | 0.0396 | 0.0278 |

The jitter is in ps, and each source's row is its worst over the three ratios. vi_stage and its bias give 94 to 98% of the variance at every corner and ratio (see the failure note on vi_stage bias noise). The ring's own devices stay near the architecture's 2 ps budget except at ss_hot, where the free-running ring is 4.5 dB above its -84 dBc/Hz budget at 1 MHz. The filter resistor gives 1.3 to 1.6 ps against its 0.3 ps budget, as the architecture expects once the fine range is wider than ±17%.

At tt the half-charge check moved the N = 16 ISF's rms by 0.26%, so 1 fC kicks are linear in the rms. Kick by kick, a half-charge kick differed from the full-charge ISF at its own phase by up to 10% of the peak, on the steep parts of the ISF between the 24 kick phases.

`doc/plots/phase_noise.png` shows each source's phase noise at the output at N = 16, from the tt run on 326c47c (`make phase-noise-plot`). The half-charge check ran by hand on 326c47c.

The bench took 16.0, 13.1 and 17.3 CPU minutes of ngspice at tt, ss_hot and ff_cold, against the 4 minutes budgeted a corner, on a machine shared with other simulations. The three ISF transients take about 80% of it (about 15 CPU s a simulated ns of the loaded ring) and the ring fit's five short runs most of the rest.
