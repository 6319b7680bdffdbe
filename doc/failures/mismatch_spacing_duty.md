# Mismatch bench: spacing and duty over the twenty seeds

The mismatch bench misses phase_spacing at every CI corner and duty_low at ss_hot, on the schematic. With the bench at 83f8f08, run by `signoff sim signoff/datring.toml mismatch --corner C -j 1`, the worst adjacent spacing was 2.64 ps at tt, 3.29 ps at ss_hot and 2.76 ps at ff_cold against 2.5 ps, seed 1104 in each case. The duty cycle at the buffer outputs lay within 47.50 to 50.58%, 46.76 to 49.92% and 48.09 to 51.46% against 47 to 53%. The nominal run with no offsets gave a systematic spacing of 0.045, 0.182 and 0.030 ps. Earlier runs of the bench that tuned each seed by secant steps gave the same figures at tt and ss_hot within 0.03 ps.

## Where the spread comes from

We split the spread with the bench's `--group` option, which keeps each seed's draws on one block group and sets the other devices to zero, run by hand as `python3 benches/mismatch.py --corner C --group G` outside CI. The ss_hot runs of the four block groups used the bench at 6c24ffe, and the others the bench at 83f8f08 with the switching group added. The sigma is the RMS deviation of each pair's spacing and each phase's duty from the nominal run over the twenty seeds (spacing_sigma_ps and duty_sigma_pct).

| Offsets in | Spacing sigma, ss_hot | Worst spacing, ss_hot | Duty sigma, ss_hot | Spacing sigma, tt | Worst spacing, tt |
|---|---|---|---|---|---|
| every block | 1.07 ps | 3.29 ps | 0.59% | 0.98 ps | 2.64 ps |
| ring stages | 0.90 ps | 2.32 ps | 0.47% | 0.85 ps | 2.18 ps |
| ring starving units only | 0.57 ps | 1.67 ps | 0.25% | | |
| ring input devices only | 0.62 ps | 1.56 ps | 0.34% | | |
| phase buffers | 0.49 ps | 1.40 ps | 0.23% | 0.40 ps | 1.10 ps |
| tap buffers and divider | 0.01 ps | 0.21 ps | 0.00% | | |
| cgm_bias and vi_stage | 0.02 ps | 0.21 ps | 0.25% | | |

The ring stages give most of the spread. Their starving units and their input devices give about equal shares, and the band switches, keepers and latch breaker the small rest. The starving units average over 20 to 25 conducting units a side at the 4 GHz band, and the input devices over only four units of 24 fins a side. The architecture budgets 0.4 ps of spacing sigma for the ring and 0.4 ps for two buffers, so the ring is over by about two times and the buffers by a fifth. The bench draws 10 mV for every device whatever its fins, so splitting a device into more units of the same total fins would lower its figures without a physical gain. A real cut adds area, about four times the units to halve the ring's part, which moves the ring's load and frequency, the band plan, the trim table and vi_stage's mirror. The bias and V-to-I stage move the frequency, which the retune takes out, and their duty share comes from the band and voltage that each seed lands on.

## Duty at ss_hot

Both duties are read at half the supply. The nominal run at ss_hot sits at 49.05 to 49.37% at the ring nodes and 48.14 to 48.51% at the buffer outputs, so the ring is about 0.8% low and the buffers take about 0.9% more. At tt the ring nodes sit at 48.90 to 48.94% and the outputs at 49.16 to 49.19%, and at ff_cold 48.86 to 48.91% and 49.77 to 49.81%. The ring's offset is about the same at every corner, while the buffers' share moves from -0.9% at ss_hot to +0.9% at ff_cold. The phase_buffer bench, fed by a symmetric ramp, shows the same trend on the buffer alone, -0.43% at ss_hot, +0.17% at tt and +0.40% at ff_cold, within its 0.5% limit (the bench at 83f8f08, by `signoff sim signoff/datring.toml phase_buffer --corner C`).

## Attempts

1. Eight units instead of six of the second stage's PMOS and its pd header, to speed the output's rise. On copies of the bench's nominal deck (at ff_cold the one of the whole run of 7fa70bf) the output duty rose by 1.4% at ss_hot (to 49.55 to 49.95%), 0.9% at tt and 0.6% at ff_cold, and the ring moved up 0.15 to 0.19% in frequency. The phase_buffer bench then read a duty error of 1.03% at ss_hot against 0.5%, and its threshold steps stopped there with "timestep too small". Not kept.
2. Seven units of each. On the nominal deck ss_hot rose by 0.8% (to 48.93 to 49.31%) and the ring moved 0.09%. The phase_buffer bench met its rows at ss_hot (duty error 0.38%) but missed buffer_duty at tt with 0.67% against 0.5%. Not kept.
3. One more always-on PMOS starving unit a side in every ring stage, to test whether the ring's duty comes from its P to N balance. On the nominal deck the ring nodes rose by only 0.25% at tt and 0.19% at ss_hot while the ring ran 2.2 to 2.5% faster. Not kept, since about a fifth more P current would be needed for the whole offset.

The buffer's duty error over the corners already spans -0.43 to +0.40% of its ±0.5% window, so a shift of one side of the buffer cannot centre ss_hot without breaking tt or ff_cold. A fix lies in the ring's duty, about 1% low at every corner, or in a buffer whose offset stays flat over the corners. Both change the ring's load or devices and so the trim table, and we did not make them.

## Run time

Before, each seed was run at the fit's band and voltage and then brought back to 4 GHz by secant steps, 1 to 5 runs of 3.25 periods. Now one DC sweep of every seed's bias and vi_stage gives each seed the band and voltage where its starving drive matches the nominal one, and a run counts within 2% of 4 GHz. All twenty seeds at tt and ss_hot and seventeen at ff_cold landed on the first run. The runs hold two periods, and the ring fit's lock run is short here since this bench does not judge the divider. The bench took 9.1, 7.8 and 12.7 CPU minutes at tt, ss_hot and ff_cold against 28.9, 22.6 and 44.7 before, on a shared machine. The ring fit's band runs take about 2.5 to 3.2 minutes of it, so the 6-minute budget is not met.
