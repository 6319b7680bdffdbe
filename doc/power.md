# Power by block

The macro's power by block comes from `make power` (`scripts/power.py`), which is not run in CI. The script writes a copy of the macro subcircuit of `spice/datring.sp` in which each group of instances below takes its supply from a port of its own, and it fails if an instance of the macro falls in no group or the netlist takes another shape. It runs that copy open loop at N = 16 with vctrl held by a source at the voltage where the controller's band runs 4 GHz, and averages each supply's current over 32 whole ring periods, two feedback periods, from the first ph0 rise after 2 ns.

| Row | Instances |
|---|---|
| Ring and vi_stage | xvco, which holds vi_stage and the four ring stages |
| Eight phase buffers and eight tap buffers | xph0 to xph7, xtap0 to xtap7 |
| Divider | xdiv |
| Dummy tap loads on tap1 to tap7 | xdummy1 to xdummy7, each a spare tspc_div2 |
| PFD, pump, cp_buffer, bias | xpfd, xcp, xbuf, xbias, and xlf, which has no supply |

The lane loads on ph0 to ph7 are passive and sit on the bench, so the phase buffers' supply pays for them. Each block's supply also pays for the inputs it drives, so the ring's row holds the buffers' input gates.

## Operating point

The step bench's ring fit runs first, at tt. Its band curve lets a count reach only band 8 at N = 16, the controller's table gives band 8 trim 4, and one secant step from preset puts 4 GHz at 364.99 mV, where its lock run came within +0.006% of 4 GHz. The power run holds vctrl there, drives ref at 250 MHz and keeps cp_en, preset and pd low. So the PFD is held cleared and the pump idles with its bias on, and the pump's pulses in lock are left out. The run starts from its operating point with the ring kicked, and the divider and the dummy tap loads come up from 0 V in 200 ps, as in the ring fits.

## Result

From `make power` at tt on 40e7841, on the schematics, 535 s of ngspice CPU (327 s for the power run, the rest for the ring fit), beside one other run. The budget is the architecture's power table (Spacing, duty cycle, jitter and power budgets).

| Block at tt, 4 GHz | Power, mW | Budget, mW |
|---|---|---|
| Ring and vi_stage | 1.874 | 3.5 |
| Eight phase buffers and eight tap buffers | 0.342 | 2.0 |
| Divider | 0.010 | 0.6 |
| Dummy tap loads on tap1 to tap7 | 0.022 | no row |
| PFD, pump, cp_buffer, bias | 0.222 | 0.4 |
| Controller | not measured, digital and not in the transistor netlist | 0.5 |
| Total of the measured rows | 2.468 | 7.0, against 20 |

The window ran from 2.200 to 10.200 ns, 32 ring periods at 4.0002 GHz. The script requires each group's means over the window's two feedback periods to agree within 2%, and read from the run's data afterwards they agree within 0.01%. The vctrl source delivered less than 0.05 nW, which no row counts.

Every measured row is within its budget, and the measured rows draw 2.47 mW against the 6.5 mW that the budget gives them. The ring with vi_stage takes three quarters of it, mostly vi_stage's current path at eight times its first current. The vco bench at tt on 58acc16, a branch commit from before the ring went to 1.5 times its current, read 1.687 mW for the ring and vi_stage at 4 GHz, so the 1.874 mW here fits the ring's added current. The dummy tap loads have no row in the budget, so they get their own. The step bench's whole macro in lock drew 2.47 mW at tt in the whole run of 1840b95, which agrees with the sum here.

## What it leaves out

The controller is synthesised logic and has no transistor netlist, so it is not measured and keeps its synthesis estimate of 0.5 mW. The pump's pulses in lock, the reference driver and the lane interpolators beyond their input capacitance are left out too. Only tt was run.

With `--tables` the script takes band and vctrl from the characterisation's tables instead of the ring fit. On 252ea65 the tables still came from before the ring went to 1.5 times its current. At tt they gave band 9 with trim 5 at 356.87 mV, where the ring ran 4.177 GHz, and the script's check that the ring runs within 1% of 4 GHz failed the run (`power.py --tables` at tt on 252ea65, schematic, 233 s of ngspice CPU). The characterisation was made again on the new ring in 1840b95, and `--tables` was not run on it. The trim switches legs of the pump's bias mirror, whose current flows while the pump idles, so the pump's row moved from 0.219 mW with the old table's trim 2 (9b8f4cd) to 0.222 mW with trim 4.
