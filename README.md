# datring

datring is an eight-phase clock PLL for a four-lane serial-link receiver. It multiplies a 250 MHz reference to 3.0, 3.5 or 4.0 GHz and hands eight phases, 45 degrees apart, straight to the lanes' phase interpolators. It is a pre-layout design on the ASAP7 predictive FinFET models at 0.7 V ±5% and -40 to 125 °C.

The oscillator is a dual-threshold current-starved ring. Regular-threshold (rvt) devices form the V-to-I stage, the bias mirrors and the starving legs, and low-threshold (lvt) devices form the inverter cores and the cross-coupled pairs. Its four pseudo-differential stages give the eight phases directly, and a 4-bit band code switches binary-weighted starving units. Around the ring sits a plain charge-pump loop.

```
                 +---------+  up/dn  +-------------+  vctrl  +-----------------------+ p0..p7
 ref 250 MHz --->| pfd     |-------->| charge_pump |--+----->| vi_stage + 4-stage    |---> 8 phase_buffer ---> ph0..ph7
          +----->| (NAND)  |         | + cp_buffer |  |      | starved ring, 16 bands|---> tap_buffer (p0) + 7 loaded dummies
          |      +---------+         +-------------+  |      +-----------------------+            |
          |                                ^ trim     +-- loop_filter (R-C1 || C2)                  v
          |   fb 250 MHz  +----------+     |                                                   tspc_div2
          +---------------| div678   |<-------------------------------------------------------------+
                          +----------+
 cgm_bias (constant-gm + CTAT, start-up) ---> iref to vi_stage and charge_pump, nbias and pbias to cp_buffer
```

## Blocks

Leaf cells are xschem schematics in `xschem/`, netlisted into `build/xschem/` by `make`. The levels above them are SPICE in `spice/`. Each leaf is drawn by hand as the circuit reads, with PMOS above NMOS and signals flowing left to right. Repeated units are vector instances, and a cell's wire loads are listed once in its `wire_loads` code block. The schematics are the sources, and no script draws them.

A vector instance on the FinFET symbols needs a name that starts with N (`name=Nspa[12:0]`), because the symbol prefixes only the first element. Its first device comes out as `NNspa[12]` and the rest as `Nspa[11]` to `Nspa[0]`.

`make compare-netlists BASE=REVISION` compares every leaf netlist with the one drawn at another revision, as circuits. Ports and their order must match, while internal nets and device names may differ. We ran it against fd977f1, the last revision with the earlier grid drawings, once all eleven leaves were redrawn, and it reported the same devices, connections and sizes in every leaf.

| Cell | Kind | Ports | What it does |
|---|---|---|---|
| cgm_bias | leaf | vdd vss pd iref nbias pbias | Constant-gm core with start-up plus a CTAT part, weighted so that iref rises a few percent with heat and cancels most of the ring's slowing |
| vi_stage | leaf | vdd vss pd vctrl iref preset vbn vbp | Base current from iref through a filtered gate line (2 MΩ, 2.5 pF, bypassed while preset is high) plus a part linear in vctrl, set by a resistor of the filter's kind and copied one to one, at eight times its first current |
| ring_stage | leaf | vdd vss inp inn outp outn vbn vbp b0..b3 bb0..bb3 | Two starved lvt inverters on rvt unit legs with a keeper on every switched leg, cross-coupled lvt pair, latch breaker |
| phase_buffer | leaf | vdd vss pd in out | Inverter chain with a NOR stage, so that power-down drives every phase low |
| tap_buffer | leaf | vdd vss in out | Buffer from p0 to the divider, repeated as loaded dummies on p1 to p7 |
| tspc_div2 | leaf | vdd vss clk q qb | TSPC divide-by-2 |
| div678 | leaf | vdd vss clk ndiv0 ndiv1 fb slip | Self-correcting Johnson divide-by-6/7/8 with the slip state |
| pfd | leaf | vdd vss en ref fb up upb dn dnb | NAND tri-state PFD with an RC reset delay, held cleared with up and dn off while en is low. The macro drives en from cp_en |
| charge_pump | leaf | vdd vss pd cp_en preset up upb dn dnb iref vctrl vdum t0..t4 | Current-steering pump with 5-bit trim and vctrl preset |
| cp_buffer | leaf | vdd vss pd nbias pbias inp out | Complementary unity-gain buffer holding vdum at vctrl |
| loop_filter | leaf | vctrl vss | 2.95 kΩ in series with 24 pF, 0.24 pF in parallel |
| vco | 18.7 | 17.0 | 19.8 | 55.4 | 5 | vco_static 25, vco 1054 (ff_cold) |
| divider | SPICE | vdd vss clk ndiv0 ndiv1 fb slip | tspc_div2 then div678, N = 12, 14 or 16 |
| datring | SPICE | vdd vss pd ref fb slip cp_en preset ndiv0 ndiv1 b0..b3 bb0..bb3 t0..t4 ph0..ph7 vctrl | The analog macro |

## Tuning plan

The ring's frequency is set in three layers. The band code picks how many starving units conduct, 13 always on plus 1, 2, 4 and 8 switched, so band 0's step to band 1 is the largest at about 9.5%. vctrl then tunes within the band through vi_stage, whose output is nine 5 µA base units from iref plus four copies of vctrl/33 kΩ, so about ±16 to ±23% of the band's mid-window frequency lies within the control window. And iref itself rises with heat, because cgm_bias weights its constant-gm (PTAT) part 13 fins against 27 of its CTAT part over eight 5 µA reference units. The ring slows by 7 to 8.5% from -40 to 125 °C at fixed current, and the rising iref takes back most of that.

Lanes run live while the die warms or cools, so after a band search at one temperature the loop must hold lock to the other end with no new search. The architecture's rule (Bias and loop gain) is that half the fine range must cover half the largest band step, one 64-cycle count, the drift at fixed code and the 20 mV that vctrl keeps from each window edge. The temperature bench measures every term at each corner from the loaded ring at -40 and 125 °C (own row drift_rule), and its check runs the worst landing through the model at the far end (own rows temperature_window, temperature_bandwidth_low and _high, temperature_phase_margin, temperature_far_lock).

The wider fine range raises Kvco about 3.7 times at tt, so the pump's nominal current came down in proportion, from 50.4 to 13.6 µA at trim code 16 (one reference unit into a 50-fin diode), and the trim table was generated again (`make characterise`, `make tables`). The V-to-I stage's output device and its four copies are 300 nm long at 32 fins, so the copies follow it when it loses headroom at the top of the window (see the note "Fine range: the V-to-I copy ratio rises at the top of the window").

The band span must hold at the crossings of the specification's ranges with 10% margin at each end. Band 0 at the bottom of the window must reach 2.7 GHz at SS, 0.665 V, -40 °C with R and C -20%, where iref is highest, and band 15 at the top must reach 4.4 GHz at FF, 0.665 V, 125 °C with R and C +20%. The crossing bench builds both decks itself and runs once (own rows crossing_*). At every CI corner at least 19 units conduct at the band nearest 4 GHz (own row vco_units), and at the slow-and-cold crossing at least 16 (crossing_cold_units), counted from the ring_stage netlist.

Every switched leg has a one-fin keeper that ties its inner node to the rail while the leg is open, and vi_stage's input tail is clamped in power-down. Without them these nodes sat between off devices, and the operating point failed at slow and cold.

### Ring sizing

`make size` sizes the ring stage by the modified conjugate-gradient method of Algorithms 1 and 2 of "Design of a P4VT-Optimal Nano-CMOS Voltage Controlled Oscillator", in Python against ngspice (`benches/size.py`, `python/datring/sizing.py`), outside CI. It first runs the loaded ring on band 11 at mid-window at the three corners and both crossings and takes the slowest. At that point it searches two whole-fin variables, the fins of each inverter core unit and the fins of each starving unit with its band switch, on netlist copies in `build/size`. Each evaluation runs the band nearest 4 GHz at the bottom, middle and top of the window and band 15 at the top. The objective is the ring's and vi_stage's power at 4 GHz over the start's, and each constraint adds its shortfall over 2%, squared.

| Constraint or setting | Value |
|---|---|
| Reach | units for 4 GHz at mid-window at most 28 |
| Fine range | at least the larger of 2/13 and 0.98 of the start's |
| Coverage | band 15 at the top of the window at least 4.4 GHz |
| Spacing | 0.40 ps times the square root of 19 over the units at 4 GHz at the fastest CI corner, at most 0.40 ps |
| Bounds | core 12 to 32 fins, starving 1 to 4 fins |
| Finite-difference steps | 2 and 1 fins |
| Stop | every variable at a whole-fin minimum, or the constraints met with the objective moving less than 1%, or 5 iterations or 28 evaluations |

Every evaluation, failed ones too, goes into `doc/sizing.csv`, which the target writes. Its run on 041fde5 (22 CPU minutes, schematic netlist copies) found FF, 0.665 V, 125 °C with R and C +20% the slowest point and stopped after 9 evaluations at 22 core fins with 2 starving fins, with the objective at 4.51 against 5.60 for the drawn 24 and 2. The schematic kept 24 core fins then. It now draws the ring at 1.5 times that current for its phase noise, with 36 fins a core unit and 3 a starving unit and band switch (note "Ring: its own phase noise at ss_hot" in `doc/failures/`), outside the script's bounds, and `make size` was not run again on it. At that point even band 15 runs at 3.835 GHz at mid-window, so 4 GHz there at mid-window needs 29.2 units of the 28 the code has, and the ring reaches 4 GHz there only above mid-window, as the tuning plan intends (4.660 GHz at the top). The smaller core leaves only 19 units at ff_cold in the script's units check, at the vco_units row's limit, and the vco bench's static operating point at ff_cold failed on it, as the note "Ring sizing: 4 GHz at mid-window at fast and hot against 19 units at ff_cold" says.

The loop model is described under Model below. The noise budget and the mismatch bench are described under Results.

## Controller

datring_ctrl (`rtl/datring_ctrl.sv`) is the synthesisable SystemVerilog controller that brings the loop up and watches it. It runs on the 250 MHz reference with an active-low asynchronous reset. After reset it starts the bias with vctrl preset to mid-window, searches the band, loads the pump trim for that band and divide ratio, closes the loop and declares lock. The trim table's reset values come from `python/datring/tables.py`, which `make tables` runs on the characterisation in `rtl/characterisation/`. `make characterise` (`scripts/characterise.py`, outside CI) measures it at the three corners and at both crossings of the specification's ranges (SS, 0.665 V, -40 °C with R and C -20%, and FF, 0.665 V, 125 °C with R and C +20%): the preset voltage, the pump at all 32 codes and the loaded ring by direct transient runs, the band curve at preset and eight points over the window for every band that a count can reach there. The band the search keeps stands for the process's speed, so at each point the generator takes every band that the controller's count rule can reach (`python/datring/calibration.py`, where a fractional count reads either side), and centres each (ratio, band) entry on the loop gains that can land on it. These are the lock point at each point where the band is reachable and the lock points half a step plus one count either side of it, each with that point's Kvco, pump current and filter spread. The entry's code is the one whose worst exact open-loop unity-gain frequency over those landings lies nearest 7.75 MHz. A band that nothing lands on takes its neighbours' relative slope. The generator's record, `rtl/characterisation/trim_record.txt`, lists every entry with its landings, and over every reachable band and point it predicts 6.84 to 9.64 MHz with at least 59.1° of phase margin. CAL_FAIL_COUNTS is 7, from the largest band step at preset over the five points (9.62%, ff_cold's band 0 to 1).

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference |
| clk_fb, slip | in | 1 each | Divided feedback and the divider's slip state |
| rst_n | in | 1 | Asynchronous reset, active low |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | Register port, synchronous to clk_ref |
| reg_rdata | out | 8 | Read data at reg_addr |
| band, band_b | out | 4, 4 | Band code and its complement |
| trim | out | 5 | Pump-current code |
| ndiv | out | 2 | Divider mode (0, 1, 2 for N = 12, 14, 16) |
| pd, cp_en, preset | out | 1 each | Power-down, pump enable, vctrl preset |
| locked, cal_fail | out | 1 each | Status |

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | mode | [1:0] 0 lock, 1 hold, 2 bypass, 3 power-down | 0 | read/write |
| 1 | ndiv | [1:0] divider mode, 3 is used as 2 | 2 | read/write, a change restarts the sequence |
| 2 | band_reg | [3:0] band in bypass | 8 | read/write |
| 3 | trim_reg | [4:0] trim in bypass | 16 | read/write |
| 4 | status | [0] locked, [1] cal_fail, [2] searching, [3] acquiring, [6:4] sequencer state (0 power-down, 1 start, 2 search, 3 neighbour, 4 load, 5 acquire, 6 locked, 7 hold), [7] fault | | read |
| 5 | band_now | [3:0] band driven | | read |
| 6 | trim_now | [4:0] trim driven | | read |
| 7 | count | last finished feedback count, saturating at 255, or 0 after a window that the feedback never answered | 0 | read |
| 8 | table_index | [5:0] ndiv × 16 + band | 0 | read/write |
| 9 | table_data | [4:0] trim table entry at table_index | generated | read/write |

| Mode | Behaviour |
|---|---|
| lock | Start-up sequence, then closed loop with lock monitoring. Loss of lock starts a new search |
| hold | Pump disabled and the PFD held in reset, band and trim frozen. Slip and count detection keep running, and a slip clears locked without a search. Leaving hold reacquires on the frozen codes and searches only if that times out |
| bypass | Calibration skipped, band and trim from band_reg and trim_reg, the loop closes after the start wait. A slip reacquires on the register codes |
| power-down | pd high, pump off, registers kept. The pump's preset switch is off with pd, so vctrl is not held and may fall to 0 V. Leaving power-down restarts the sequence |

The start-up sequence in reference cycles:

| Step | Cycles | Time |
|---|---|---|
| Bias start and preset settling, band 8 driven | 128 | 512 ns |
| Four binary steps, each 8 cycles of settling and a count of 32, 32, 32 and 64 | 200 | 800 ns |
| The untried neighbour, 8 cycles of settling and a count of 64, then the nearer band kept | 72 | 288 ns |
| Load the trim, release preset, enable the pump | 4 | 16 ns |
| Acquisition, until 64 slip-free cycles and a 64-cycle count within one of 64 | from 64 | from 256 ns |

The start wait covers the bias start and the preset settling from 0 V, where vctrl may have fallen in power-down. From 0 V vctrl charges C1 through R, and at ss_hot it takes 382 ns to come within 5 mV of the preset (model bench), more than the 256 ns of the first controller, so the wait is 128 cycles. The note "charge_pump: preset from 0 V misses the start wait" in `doc/failures/` has the figures. Each count also waits a few cycles for its stop handshake. The feedback counter runs on clk_fb and is started and stopped through two-flop synchronisers, and the reference domain reads it only once it has stopped, so a count never changes while it is sampled. Every crossing goes through one `datring_ctrl_capture` stage, which the logic bench disturbs. A slip is the divider's slip state sampled low by the reference. div678 holds that state from 3 ring cycles before fb's rise to 5 after it at N = 16 (-0.1875 to +0.3125 of a reference period), and from 3 before to 3 after at N = 14 and 12 (±0.214 and ±0.25), from the divider bench at tt.

A count window whose feedback never answered its stop handshake within 16 cycles holds no count. In lock, hold or bypass it clears locked like any loss. In the search it raises cal_fail and the fault bit (status[7]) at once, and the sequence starts again from START, so a ring that starts late is still found. A second acquisition timeout with no lock between raises both as well. The fault bit clears when locked rises. cal_fail holds until a search keeps a band within seven counts of the target, or bypass loads its codes, with the fault bit low. A dead pump within 0.78% of the target can still raise locked for a few cycles each beat, because the slip window is half a reference period wide and 64 slip-free cycles fit inside it. That is a limit of the lock rule, which two logic-bench cases show.

The logic bench (`benches/logic.py`) verilates datring_ctrl with a C++ bench that closes its loops around a behavioural loop at tt. The loop takes its ring frequencies (the vco bench at tt) and pump currents from `benches/logic/loop_params.h`, which the same generator writes, and the slip window per ratio from the divider bench, and runs on a picosecond event queue of reference and feedback edges. Its cases are the normal lock at N = 12, 14 and 16, a tie between two bands, searches that end on band 0 and on band 15, a target no band reaches, the pump disabled with a 1% offset, vctrl railed 0.5% slow, hold with a 0.65% error, hold left after 10 µs of drift, a slip in bypass, an ndiv change, power-down and its exit, the ring stopped at eight points of a count window in lock (one every 8 cycles) and once each in bypass and hold, the ring at a tenth of its rate from lock and from reset, a ring that never starts and one that starts 1000 cycles late, repeated acquisition timeouts with the pump dead, a dead pump 0.7% fast and 0.7% slow at N = 16, and feedback edges at 0, ±5 and ±20 ps from the reference over 10,000 count windows. In the last five cases the bench gives random values to every bit that a crossing samples within 20 ps of its change. The reset test (`benches/reset.py`) runs datring_ctrl in Icarus through reset with its inputs at X or toggling and counts the outputs still unknown. `make cosim` builds the d_cosim library of the wrapper `datring_ctrl_cosim` (one 17-bit input vector, one 28-bit output vector) through `ngspice vlnggen`, and `tests/test_cosim.py` clocks it in ngspice from reset to its first band count.

## Model

The model is the whole lock sequence in ngspice with the real controller in it. The model bench (`benches/model.py`) measures every block it needs at its corner, fits the model and runs it from reset release at N = 12, 14 and 16.

The ring is `model/ring_osc.va`, compiled by OpenVAF. It integrates its phase in cycles with ddt on an internal node and makes the eight phases, fb and the divider's slip state as smooth functions of that phase, since OpenVAF's event functions don't simulate correctly. Its frequency follows one table for every band,

ln f = Σ c_ik u^i x^k, with u = (vctrl - v_mid) / (half the window) and x = ln(13 + band) - x_mid,

cubic at most in u and quadratic in x. Outside the window ln f goes on in a straight line. The band and ndiv pins are driven by the controller, so the ring follows the band search, and fb divides by 12, 14 or 16. slip is high from slip_lead ring cycles before each fb rise to slip_lag after it, with the divider bench's edges at tt (2.99 and 3.02 at N = 12 and 14, 2.98 and 5.02 at N = 16), straight between the ratios.

datring_ctrl runs through d_cosim from its Verilator build, with one input and one output vector and bridges with 1 ps delays. The PFD is two XSPICE flops reset through an AND gate, with the transistor pfd's delay from a ref edge to up and its reset pulse width, and it is held in reset while cp_en is low. The pump is a behavioural current with the transistor pump's up current at every trim code and its dn to up ratio, and it falls to zero at each rail over 50 mV. The preset is a switch with the transistor switch's resistance to the measured preset voltage. The bias comes up the measured bias start after pd falls, and the pump and preset work only from then. The filter is the loop_filter cell itself.

Every value comes from a run in the same bench at the same corner:

| Block run | What the model takes |
|---|---|
| Pump, dummy buffer, bias and filter at their operating point | Preset voltage |
| The same from pd release with vctrl at 0 V, where it may have fallen in power-down | Bias start (iref within 1%) and preset settling (vctrl within 5 mV of the operating point's preset) |
| Pump at 32 trim codes, vctrl held at preset | Up current at every code, dn at code 16, the preset switch's resistance |
| Transistor pfd driving the pump, aligned edges and ref 100 ps ahead | Reset pulse width, delay from ref to up |
| loop_filter cell at 1 Hz and 100 GHz | R, C1 and C2 from its admittance |
| Loaded ring (phase buffers, lane loads, tap buffers, divider, bias) at bands 0, 8 and 15, each at the window's edges and at preset | The ring's table, and the divider delay from the longer run at band 8 |
| The same at bands 4 and 12, each at two control voltages between the table's | The fit's largest error (own row model_ring_fit, at most 1%) |
| The same 20 mV either side of each ratio's locked point, on the band the controller picked | The circuit's Kvco against the model's (own row model_kvco, at most 5%) |

Each model run starts with vctrl at 0 V and lasts 3.2 µs at steps of at most 5 ps. The bench writes the ndiv register on the second reference edge after release, which restarts the sequence at N = 12 and 14. Lock time is the later of the lock flag and the last reference edge after which the fb offset stays within 5 ps of its final mean. The bandwidth and phase margin come from the exact open-loop gain on the band, trim and locked vctrl that the controller picked: the measured Icp at that trim (mean of up and dn), Kvco from the fit at that band and vctrl, the measured R, C1 and C2, and a delay of half a reference period plus the divider and PFD delays. The window margin is the locked vctrl's distance from the nearer edge of the window. The bench also checks that the start wait covers the bias start and the preset settling (own row model_start_wait) and that no run ends with cal_fail (own row model_calibration).

The temperature check runs in a bench of its own (`benches/temperature.py`), so that the model bench stays short and a fault on it stays cheap. It makes the same block runs and ring table at its corner, since benches share no results, and then runs the loaded ring at -40 and 125 °C: band 8 at each window edge, 20 mV inside each and mid-window, and bands 0 and 1 at mid-window. At ss_hot and ff_cold the end at the corner's own temperature reuses the table's band 8 runs at the window edges. These runs give the fine-range rule (own row drift_rule) and the drift for the check.

The temperature check takes the worst landing. The ring's table at each temperature end is the corner's table scaled by the drift that band 8 at mid-window shows there, the drift rule's own point. For each ratio, each calibrating end and each side, the band nearest the target at the calibrating end is set half a step (the larger one to a neighbour) plus one 64-cycle count off the target, and the loop must then hold the target at the other end on that band with the trim the controller's table gives it. The temperature bench prints the smallest window margin and the bandwidth and phase margin there (own rows temperature_window, temperature_bandwidth_low and _high, temperature_phase_margin), all twelve cases into `temperature_check.csv`, and runs the worst case in the model at the far end with the band and trim forced through bypass (own row temperature_far_lock). That run counts only if it ends locked with vctrl inside the window, since the model's pump and ring go on past the window's edges, where the transistor circuits were not characterised. The scaling takes the drift as the same share at every band and control voltage, which the rule's runs at several points can check.

At each corner the model locks at every ratio from reset release with the band and trim that datring_ctrl picks. From the whole run on 0b44e3a (model bench, so every figure here is the model's):

| Corner | N | Band | Trim | Locked vctrl | Lock time | Unity gain | Phase margin |
|---|---|---|---|---|---|---|---|
| tt | 12 / 14 / 16 | 4 / 7 / 9 | 2 / 4 / 5 | 368 / 342 / 357 mV | 2.21 / 2.17 / 2.23 µs | 7.81 / 8.11 / 7.85 MHz | 63.7 / 63.5 / 63.7° |
| ss_hot | 12 / 14 / 16 | 6 / 9 / 12 | 7 / 9 / 12 | 349 / 346 / 342 mV | 2.37 / 2.44 / 2.40 µs | 7.86 / 7.82 / 7.94 MHz | 62.4 / 62.4 / 62.2° |
| ff_cold | 12 / 14 / 16 | 3 / 5 / 7 | 0 / 0 / 1 | 387 / 391 / 392 mV | 1.97 / 1.97 / 1.97 µs | 8.09 / 7.78 / 7.72 MHz | 62.0 / 61.9 / 61.9° |

The ring's fit misses the direct runs at bands 4 and 12 by at most 0.42%, and its Kvco at each locked point lies within 3.35 to 4.31% of the loaded ring's own, 20 mV either side. From vctrl at 0 V the bias starts in 79, 125 and 48 ns, counting vi_stage's filtered gate line, and the preset settles within 5 mV in 242, 353 and 153 ns at tt, ss_hot and ff_cold, inside the 512 ns start wait (whole run of 1840b95). The trim table centred over the corners and crossings holds every corner's crossover within 7.65 to 8.52 MHz (whole run of 1840b95).

The temperature check meets its rows at every corner on the tuning plan. With the worst landing the locked vctrl keeps 74.7, 38.6 and 102.6 mV from the window at the far end at tt, ss_hot and ff_cold, the crossover stays within 6.34 to 9.41 MHz with at least 59.8° of phase margin, and the far-end model run ends locked.

The step bench runs the model's response to the same 100 ps step. Its model holds the transistor run's band, trim and lock vctrl, its ring fitted to the same fit runs at that band, and it starts with fb at the transistor run's mean offset before the step. Its pump and PFD come from their own transistor runs in that bench. The bench prints the largest difference between the two runs' fb-minus-ref offsets over the five cycles after the step, as a share of the step (step.model_error_pct). `tests/test_model.py` builds step responses of a sampled charge-pump loop at the architecture's values, and over those five cycles a loop with half the gain reads 25% and one with double the gain 35%, against the 20% limit.

## Results

The figures come from the schematics (xschem leaf netlists with estimated wire loads, no layout), except the model and temperature benches' loop figures, which come from the loop model fitted to the schematics at its corner, and the noise bench's, which are estimates. They come from the whole `signoff run signoff/datring.toml` that `.ci/run` ran on a clean clone of c470908, with nothing else on this machine. That run ended in SIGNOFF OPEN, and a `signoff run` of 1840b95 beforehand, with the same circuits and tables, gave every figure to the last printed digit. The rows missed there and the rows still without a figure stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (tuning_low) | at most 3.0 GHz | 1.700 | 1.663 | 1.680 | vco bench |
| Highest frequency of band 15 (tuning_high) | at least 4.0 GHz | 6.444 | 5.304 | 7.449 | vco bench |
| Smallest band overlap (band_overlap) | at least 1 MHz | 899.1 | 611.3 | 1166.6 | vco bench |
| Divider error at the top of every band (divider_top) | at most 1% | 0 | 0 | 0 | vco bench |
| Units conducting at the band nearest 4 GHz (vco_units, own row) | at least 19 | 21 | 24 | 20 | vco bench |
| Dummy node against vctrl, worst of trim codes 0, 15 and 16 (dummy_tracking) | at most 10 mV | 6.69 | 6.85 | 9.78 | pump bench |
| Lock, peak-to-peak offset over the last 16 held cycles (lock_typical, lock_corners) | at most 5 ps | 0.58 | 0.08 | 0.15 | settle bench |
| Mean offset of the hold's second 16 cycles against its first (settle_hold, own row) | at most 1 ps | 1.02 | 0.39 | 0.24 | settle bench |
| Offset at the first reference edge (lock_start) | at least 250 ps | 465.6 | 471.3 | 460.3 | settle bench |
| Cycle slips from release to the stop of the settling run (settle_slips) | 0 | 0 | 0 | 0 | settle bench |
| Count error, whole macro on transistors (step_count) | 0 | 0 | 0 | 0 | step bench |
| Share of a 100 ps step removed after 5 cycles (step_sign) | at least 5% | 53.3 | 50.5 | 56.4 | step bench |
| Model against transistors over the 5 cycles after the step (model_agreement) | at most 20% | 6.11 | 5.45 | 8.06 | step bench, model and schematic |
| Reference spur over 4 locked periods (reference_spur) | at most -32 dBc | -73.1 | -67.5 | -69.1 | step bench |
| Macro power in lock at 4 GHz (power, tt only) | at most 20 mW | 2.47 |  |  | step bench |
| Static phase error (stretch) | at most 10 ps | -1.41 | -3.19 | -0.87 | step bench |
| Bias start from zero current, cgm_bias with fixed receivers (own row) | at most 200 ns | 23.5 | 36.9 | 12.0 | bias_start bench |
| Half the spread of iref over -40 to 125 °C (bias_tempco, own row) | at most 5% | 3.87 | 3.08 | 4.61 | cgm_bias bench |
| V-to-I slope spread over the window (vi_slope_window, own row) | at most 25% | 12.2 | 14.9 | 16.0 | vi_stage bench |
| V-to-I slope spread over its central 60% (vi_slope_center, own row) | at most 10% | 5.4 | 8.5 | 5.3 | vi_stage bench |
| Cycles lost to the start from the latch, worse of bands 0 and 15 (ring_start, own row) | at most 1 | 0.35 | 0.40 | 0.34 | ring_start bench |
| Phase buffer delay into its lane load (own row) | at most 30 ps | 15.6 | 22.2 | 11.3 | phase_buffer bench |
| Fine-range rule margin from -40 to 125 °C (drift_rule, own row) | at least 0% | 4.89 | 0.93 | 10.19 | temperature bench |
| Lock time from reset release, worst of N = 12, 14, 16 (lock_time) | at most 3 µs | 1.97 | 2.16 | 1.97 | model bench, model |
| Lowest unity-gain frequency (bandwidth_low) | at least 6 MHz | 7.75 | 7.65 | 8.00 | model bench, model |
| Highest unity-gain frequency (bandwidth_high) | at most 10 MHz | 8.23 | 7.91 | 8.52 | model bench, model |
| Lowest phase margin (phase_margin) | at least 55° | 66.0 | 69.8 | 59.0 | model bench, model |
| Locked vctrl's distance from the window (vctrl_window) | at least 20 mV | 135.5 | 109.9 | 160.7 | model bench, model |
| Model Kvco against the loaded ring 20 mV either side of each locked point (model_kvco, own row) | at most 5% | 3.70 | 4.31 | 3.35 | model bench |
| Model ring against direct runs at bands 4 and 12 (model_ring_fit, own row) | at most 1% | 0.34 | 0.30 | 0.42 | model bench |
| Start wait less bias start and preset settling from 0 V (model_start_wait, own row) | at least 0 ns | 270.3 | 158.7 | 358.7 | model bench |
| Model runs ending in cal_fail (model_calibration, own row) | 0 | 0 | 0 | 0 | model bench, model |
| Window margin at the far temperature end, worst landing (temperature_window, own row) | at least 20 mV | 81.0 | 45.7 | 111.0 | temperature bench, model |
| Lowest unity-gain frequency at the far end (temperature_bandwidth_low, own row) | at least 6 MHz | 7.08 | 6.36 | 7.42 | temperature bench, model |
| Highest unity-gain frequency at the far end (temperature_bandwidth_high, own row) | at most 10 MHz | 9.21 | 9.20 | 8.95 | temperature bench, model |
| Phase margin at the far end (temperature_phase_margin, own row) | at least 55° | 65.3 | 69.0 | 57.9 | temperature bench, model |
| Worst case run at the far end, locked inside the window (temperature_far_lock, own row) | 1 | 1 | 1 | 1 | temperature bench, model |
| Random jitter, 10 kHz to 100 MHz, worst of N = 12, 14, 16 (random_jitter; stretch 3 ps) | at most 4 ps | 2.91 | 3.09 | 2.76 | noise bench, estimate |
| Worst adjacent-phase spacing error at 4 GHz over 20 seeds (phase_spacing) | at most 2.5 ps | 3.01 | 2.86 | 3.30 | mismatch bench |
| Seeds run (mismatch_samples) | at least 20 | 20 | 20 | 20 | mismatch bench |
| Lowest duty cycle at the buffer outputs (duty_low) | at least 47% | 47.13 | 46.72 | 47.37 | mismatch bench |
| Highest duty cycle at the buffer outputs (duty_high) | at most 53% | 51.05 | 49.86 | 51.70 | mismatch bench |
| Systematic spacing error, no offsets (systematic_spacing, own row) | at most 0.2 ps | 0.044 | 0.093 | 0.049 | mismatch bench |
| Latch breaker's detect node margin, no offsets (detect_margin, own row) | at least 0 mV | 96.0 | 50.6 | 131.4 | mismatch bench |
| Conducting units at the mismatch bench's band (mismatch_units, own row) | at least 19 | 21 | 24 | 20 | mismatch bench |

The settling run stops once the lock rows' condition holds and then holds 32 more reference cycles, so the lock rows take the wander over the last 16 of them, and the own row settle_hold compares the means of the hold's two 16-cycle windows, so a loop that still drifts fails. The hold moves by 1.02, 0.39 and 0.24 ps at tt, ss_hot and ff_cold, so settle_hold is missed at tt by 0.02 ps and stands in `signoff/pending`. After the stop the loop still works off the overshoot of its start on the slow term of the filter zero, and how far the hold moves depends on where in that tail the stop condition first passes. C1 at 23, 25, 26 and 28 pF each met the row at one corner and missed it at another (note "Settling run: the loop still drifts at ss_hot after the hold" in `doc/failures/`). Lock itself holds at every corner.

The bias_start bench starts cgm_bias alone, with two fixed 16-fin gates standing for vi_stage's mirror, and was not redrawn for the current path at eight times. The model bench's start-up from 0 V holds the real vi_stage with its filtered gate line, and there the bias takes 79, 125 and 48 ns at tt, ss_hot and ff_cold (whole run of 1840b95), within the same 200 ns.

The ring starts from the common-mode latch at every corner and at both bands the ring_start bench runs. The deck releases bands 0 and 15 with vctrl at the top of the window from the latched state (outp = outn in every stage), and `benches/ring_start.py` reads p0 - p4, takes each band's free-running period from its last four cycles and counts how many cycles the start cost against a ring that had run freely from release. Band 0 loses 0.16, 0.15 and 0.17 cycles and band 15 loses 0.35, 0.40 and 0.34 at tt, ss_hot and ff_cold, against at most one (own row ring_start, from the ring_start bench in the whole run, schematic). The row replaces a count of whole cycles in 2 ns, which band 0 near 2.3 to 2.9 GHz could not pass even from a differential start.

The lock transient at tt is in `doc/plots/lock_transient.png`. It comes from `make lock` on 40e7841 (`python3 benches/loop.py settle --corner tt --plot`, 689.9 CPU s beside one other run): the ring model fitted to the transistor ring at tt, with the transistor PFD, pump, dummy buffer, bias and filter from the schematics. The run keeps band 8, the only band a count reaches there, with trim 4 from the table. The PFD is held cleared while cp_en is low, so the loop closes from a clean PFD state at the first reference edge after release, at 62 ns, with the feedback 466 ps late. The preset lies 14 mV below the lock point, so vctrl jumps with the first pump pulses, which are large with the pump at four times its first current, and settles at 365 mV. The offset overshoots to about -4 ps and comes back towards -2 ps. The loop slips no cycle, the offset lies within 50 ps of its final value after 186 ns and within 5 ps after 238 ns, the stop check passes after 64 cycles at 318 ns and the run ends at 444 ns, with the hold moving 1.02 ps as in the settle bench.

The temperature bench's runs at -40 and 125 °C check the fine-range rule of the architecture (Bias and loop gain) at each corner. They run the ring loaded as in the loop benches' ring fits, with phase buffers, tap buffers and the divider, at the corner's process, supply and passives, set to each temperature end by a `.temp` line that overrides the corner's, and the bench checks in each log that every analysis ran at the temperature asked for. At both ends they measure band 8, where the band search starts, at the bottom of the window, 20 mV above it, the middle, 20 mV below the top and the top, and bands 0 and 1 at mid-window. Each is a short run that waits 0.45 ns and holds two periods, read on all eight phases, as in the ring fits. These runs replace the drift bench of earlier landings, and give the same figures. The figures below come from the temperature bench in the whole run of 1840b95, on the schematics.

| Figure | Meaning | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| drift_pct | f at mid-window at -40 °C over f at 125 °C, minus 1 | 4.35 | 5.50 | 2.70 |
| fine_range_pct | Half of (f_top - f_bottom)/f_mid, the smaller end | 19.39 | 16.09 | 23.30 |
| band_step_pct | Band 1 over band 0 at mid-window, minus 1, the larger end | 9.50 | 9.03 | 9.76 |
| edge_share_pct | Rise of f over the 20 mV at a window edge as a share of f at that edge, the larger edge and end | 3.84 | 3.58 | 3.97 |
| rule_need_pct | Half the step, plus 1.5625 for one 64-cycle count, plus the drift's magnitude, plus the edge share | 14.51 | 15.16 | 13.11 |
| rule_margin_pct | fine_range_pct less rule_need_pct, at least 0 by the row drift_rule | 4.89 | 0.93 | 10.19 |
| f_mid_cold_ghz, f_mid_hot_ghz | Band 8 at mid-window at -40 and 125 °C | 3.941, 3.776 | 3.630, 3.441 | 4.266, 4.154 |

The rule holds at every corner on the tuning plan. ss_hot keeps the least margin, 0.93%, because there iref rises only 6.3% from -40 to 125 °C against 9.7% at ff_cold, and the bias_tempco row (half the spread at most 5%, 4.61% at ff_cold) leaves no room for a steeper PTAT slope. A smaller band step (more always-on units) or more fine range at SS would add margin there. These figures come from the temperature bench's ring runs in the whole run of 1840b95, on the schematics.

The crossing bench builds the decks of both crossings itself and runs once, at tt in signoff's terms. At SS, 0.665 V, -40 °C with R and C -20% band 0 at the bottom of the window runs at 2.472 GHz (own row crossing_cold_low, at most 2.7) and band 15 at the top at 7.282 GHz. At FF, 0.665 V, 125 °C with R and C +20% band 0 runs at 1.246 GHz and band 15 reaches 4.876 GHz (crossing_hot_high, at least 4.4). Adjacent bands overlap by at least 27.3% and 45.7% of f at bands 0/1 and 7/8, and 17 units conduct at band 4, the band nearest 4 GHz at slow and cold (crossing_cold_units, at least 16). These figures come from the crossing bench in the whole run, on the schematics.

Every block's shortest bench also ran once at both crossings with R and C at both ends (`make crossings`, outside CI, 40.1 CPU minutes on this tuning plan). `doc/crossings.md` holds every figure, and what misses a row there stands in `signoff/pending` under crossings. vi_stage's slope spread reaches 60.9% over the window at FF, 125 °C with R +20% and 17.6% over its centre at SS, -40 °C with R -20%, the phase buffer's spacing sigma is 0.409 ps at SS, -40 °C with R +20%, and bias_start at SS, -40 °C and the pump's switching deck at SS, -40 °C with R +20% found no operating point there. The pump's preset island has had a keeper since, and the pump bench then ran by hand at SS, -40 °C with R +20% and met its rows (dummy tracking 1.96 mV). doc/crossings.md was not made again.

The noise bench estimates the random jitter from the ring's impulse sensitivity function, measured with 20 charge kicks of 1 fC, 1.382 periods apart, in one transient of the loaded ring at the band of each mode, and from `.noise` of the ring stage at 8 points of its cycle, vi_stage with the bias, the pump and the filter resistor, and of the divider, the PFD and a phase buffer at the switching points of their edges. Each source goes through the loop's exact open-loop gain at the band, trim and vctrl that the controller picks and is integrated from 10 kHz to 100 MHz (`doc/noise.md`). ngspice has no periodic noise analysis, so every figure of it is an estimate. In the whole run of 1840b95 it gives 2.91, 3.09 and 2.76 ps at tt, ss_hot and ff_cold, against 4 ps, with N = 12 the worst mode at each corner. The stretch row of 3 ps is missed at ss_hot. The bench prints each source against its line of the architecture's jitter budget (Spacing, duty cycle, jitter and power budgets) and writes the same into `noise_budget.csv`. At N = 12 in that run:

| Budget line | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Starving current path (vi_stage and its bias) | 2.4 ps | 2.30 | 2.22 | 2.28 |
| Ring devices | 2.0 ps | 1.50 | 1.88 | 1.30 |
| Pump, cp_buffer and filter resistor | 1.2 ps | 0.95 | 0.99 | 0.83 |
| Divider, PFD and phase buffers | 0.4 ps | 0.17 | 0.25 | 0.12 |
| Reference at a -150 dBc/Hz floor | 0.1 ps | 0.12, over by 0.02 | 0.11, over by 0.01 | 0.12, over by 0.02 |
| Sum of squares | 3.4 ps | 2.91 | 3.09 | 2.76 |

The reference line is over its 0.1 ps at every corner. It is set by the assumed floor at the PFD input and the loop's bandwidth, not by a block of ours, and the sum keeps 0.9 ps of room against 4 ps. The first drawing gave 17.69, 17.52 and 16.10 ps (whole run of a03ab5c). Four changes brought it down, each in its note in `doc/failures/`. vi_stage's base units sit on a filtered gate line (2 MΩ, 2.5 pF to vdd, bypassed while preset is high). The starving current path runs at eight times its first current. The ring runs at 1.5 times its current with the latch breaker's detect stacks at 80 nm. The loop filter is 2.95 kΩ, 24 pF and 0.24 pF with the pump at four times its current. The free-running ring gives -87.8, -86.0 and -89.1 dBc/Hz at 1 MHz at N = 12, on 1.73, 1.42 and 2.30 mW, a figure of merit of 154.9, 154.1 and 155.0 dB. Under uic the step run's first time step would couple the filtered line 0.22 mV off its level, which Rf and Cf then keep for 5 µs, so the step run holds that line at the snapshot's value for its first 2 ns through a bench switch. `doc/plots/phase_noise.png` shows phase noise by source at tt, N = 16, from the noise bench at tt on 1840b95 (an estimate from the schematics).

The mismatch bench runs the ring with its eight phase buffers and lane loads, the tap buffers and the divider at the band and control voltage that the step bench's ring fit picks for 4 GHz. Each of 20 fixed seeds gives every transistor of those blocks its own threshold offset through the BSIM-CMG instance parameter delvtrand, at a stated sigma of 10 mV, since the kit has no sampling of its own. The offsets in the bias and vi_stage move the ring by about 30% at fixed band and vctrl, so one DC sweep of every seed's bias and vi_stage places each seed's run at the band and vctrl where its starving drive matches the nominal one, and a run counts within 2% of 4 GHz, which moves a spacing error by at most 2% of itself. In the whole run of 1840b95 the worst adjacent spacing lies 3.01, 2.86 and 3.30 ps from 31.25 ps at tt, ss_hot and ff_cold, against 2.5 ps, and the duty cycle at the buffer outputs lies within 47.13 to 51.05%, 46.72 to 49.86% and 47.37 to 51.70%, against 47 to 53%. The whole run of a03ab5c, before the bias filter, the eight-times current path and the ring at 1.5 times its current, gave 2.64, 3.28 and 2.75 ps. The seeds' offsets now fall on other devices too, since po and the reference branch have four units each. Its nominal run with no offsets gives a systematic spacing of 0.044, 0.093 and 0.049 ps, the same duty on the phases that the latch breaker kicks as on the others, and a detect-node margin of 96.0, 50.6 and 131.4 mV over the kick device's turn-on, read at the nominal run's last point. Each seed run holds 1.3 periods and reads its spacing over one ring cycle from the first rising edge after a 0.3 ns settle. Runs outside CI with the offsets on one block group at a time put the ring stages at 0.90 ps of spacing sigma at ss_hot, against the architecture's 0.4 ps, and the phase buffers at 0.49 ps, against 0.4. At ss_hot the nominal run's ring nodes sit about 0.8% low and the buffers take about 0.9% more, which is most of duty_low's miss there. The misses stand in `signoff/pending`, and the note "Mismatch bench: spacing and duty over the twenty seeds" in `doc/failures/` gives the split and the attempts.

The macro's power by block at tt comes from `make power` on 40e7841, on the schematics, in 535 s of ngspice CPU (`doc/power.md`). A copy of the macro with each group of blocks on its own supply runs open loop at N = 16, with vctrl held at 364.99 mV, where the step bench's ring fit puts band 8 at 4 GHz, and with cp_en low, so the pump idles with its bias on and its pulses in lock are left out. Each supply's current is averaged over 32 whole ring periods after a 2 ns start. The budget is the architecture's power table (Spacing, duty cycle, jitter and power budgets).

| Block at tt, 4 GHz | Power, mW | Budget, mW |
|---|---|---|
| Ring and vi_stage | 1.874 | 3.5 |
| Eight phase buffers and eight tap buffers | 0.342 | 2.0 |
| Divider | 0.010 | 0.6 |
| Dummy tap loads on tap1 to tap7 | 0.022 | no row |
| PFD, pump, cp_buffer, bias | 0.222 | 0.4 |
| Controller | not measured, digital and not in the transistor netlist | 0.5 |
| Total of the measured rows | 2.468 | 7.0, against 20 |

Every measured row is within its budget. The step bench's whole macro in lock drew 2.47 mW at tt in the whole run of 1840b95 (power row above), which agrees with the sum here.

The controller's flow has no figure yet, and its rows stand in `signoff/pending`.

Both loop benches fit the ring at their own corner, and every fit run starts the ring from a running state. Its bias and vi_stage still drift for a few hundred picoseconds, so a short run waits 0.45 ns and then holds two periods. The bench reads the frequency from every period of the eight phases p0 to p7 in that span, at least 8 of them, and the periods of its earlier and later halves must agree within 0.05%. A short run that reads no fb edge has a tap_load in place of the divider on p0, the same load that p1 to p7 carry, and skips the plain Newton start of its operating point, which never converged there. The band search runs on the ring's physics. The starving current is the number of conducting units, 13 always on plus the band code, times the unit current, and the frequency follows it as a near power law. So three runs at bands 0, 8 and 15 at the preset voltage give log f as a quadratic in log units for every band. On that curve the bench finds every band that the controller's count rule can reach at N = 16 (`python/datring/calibration.py`) and runs the one whose lock point lies nearer the window's edge, with the trim that the controller's table gives it. The lock points come from each band's frequency at preset scaled by band 8's own tuning, measured at both window edges in the same ring deck. Both loop benches make the same choice and print the reachable bands (reachable_low, reachable_high), the band and the trim. Fitted at tt through band 8 from the settle bench's earlier binary search and bands 0 and 15 from a one-off run outside CI, the curve met that search's runs of bands 4, 6 and 7 within 0.03%. The settle bench then measures its table at the picked band, four points over the window and a 4.6 ns run at preset that also gives the divider delay, and prints how far the curve missed that run (settle.band_fit_error_pct). The step bench finds the lock voltage by one secant step from preset and prints how far its lock run lands from 4 GHz (step.lock_frequency_error_pct).

In the same one-off run we also tried carrying the control voltage through the units, scaling the curve by the unit current of a DC sweep of vi_stage, or by band 15's own tuning between the window edges. At tt either way missed band 8's measured table by 0.5 to 1.6% at the window edges, which moves Kvco by 10 to 25%. Band 15 tunes over 9.1% of its frequency and band 8 over 11.2%, further apart than the units account for. So the tuning at the picked band stays a direct measurement.

## Running it

We need `signoff` (the project's sign-off command), ngspice 45, xschem, OpenVAF, Verilator, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`. Python 3 with numpy, matplotlib and pytest is installed by `make` when missing. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, since the items in `signoff/pending` are still open.

The make targets below do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | Builds the netlists and the Verilog-A ring, runs the settling run at tt and writes `doc/plots/lock_transient.png`. It prints each step as it starts (preset voltage, ring fits, settling run) and the settling run's simulated time at each of its checks, every 8 reference cycles. About 23 minutes on one thread (22.3 CPU minutes, 22:43 of wall time on 55aa70c, beside other runs on this 8-core machine) |
| `make test` | Builds everything and runs the tests of the measurements and bench logic |
| `make characterise` | Runs the vco bench at tt for the logic bench's loop values, and `scripts/characterise.py` at the three corners and both crossings for the trim table, writing both into `rtl/characterisation/`, about 98 CPU minutes |
| `make power` | Builds the netlists, fits the ring at tt and runs a copy of the macro with each block group on its own supply open loop at 4 GHz, printing the power of each group (`doc/power.md`), about 6.5 CPU minutes |
| `make yardstick` | Runs the yardstick deck (`scripts/yardstick.sp`, a 31-stage inverter ring of fixed work) and prints its ngspice CPU time, by which the run-time table scales every bench's time to the slower machine of the architecture's budgets |
| `make tables` | Writes the controller's trim table and the logic bench's loop values from those tables |
| `make compare-netlists BASE=REVISION` | Compares every leaf netlist with those drawn at REVISION, for a redraw that must keep the circuit |
| `make size` | Sizes the ring's core and starving fins by the modified conjugate-gradient search at the slowest corner or crossing and writes every evaluation into `doc/sizing.csv`, about 22 CPU minutes on 2 workers |
| `make phase-noise-plot NOISE_RUN=FOLDER NOISE_LABEL=TEXT` | Draws `doc/plots/phase_noise.png` from a noise bench's run folder |
| `make tuning-plot VCO_RUNS=...` | Draws `doc/plots/tuning.png` from the vco bench's run folders at the three corners |

`signoff run signoff/datring.toml` runs every bench at the three corners and judges every row. `signoff sim signoff/datring.toml BENCH --corner tt` runs one bench. CI (`.ci/run`) installs what it uses, runs `make test` and `make yardstick`, runs `signoff run` whole and prints `signoff/pending`. The benches are in `benches/`, and the make targets' scripts that are not benches (characterisation, sizing, the crossing sweep, the slice, the power by block, the plots and the yardstick) are in `scripts/`.

## Run time

signoff runs the benches in parallel, each ngspice run on one thread. Every command bench prints its own ngspice CPU time and that of each of its runs into its log. The deck benches print none, so their figures are the time from writing the deck to the end of its log, which on one thread is close to its CPU time. The architecture's lines (Benches and run time) are CPU minutes on the slower machine of its measurements, where the yardstick run (`make yardstick`, a 31-stage inverter ring of fixed work) takes 20 to 24 s. So every figure below is a CPU time from the whole run on c470908, made with nothing else on this 8-core machine, times 22 s over the 20.0 s that the yardstick took at the start of the same CI, in minutes a corner.

| Bench | tt | ss_hot | ff_cold | Three corners | Line a corner | Where the time goes at its costliest corner (ngspice CPU s, unscaled) |
|---|---|---|---|---|---|---|
| vco | 18.7 | 17.0 | 19.8 | 55.4 | 5 | vco_static 25, vco 1054 (ff_cold) |
| model | 13.9 | 12.5 | 15.6 | 42.1 | 6 | start 45, pump 15, knots_short 81, knots 123, grid 205, check 122, model 78, kvco 172 (ff_cold) |
| temperature | 15.5 | 13.7 | 15.3 | 44.6 | 4 | start 30, knots_short 52, knots 112, grid 182, temperature_cold 237, temperature_hot 201, far_end 14 (tt) |
| settle | 12.4 | 11.7 | 15.4 | 39.4 | 7 | knots 183, table_short 134, table 145, settle 374 (ff_cold) |
| step | 26.1 | 24.7 | 30.7 | 81.6 | 20 | knots 213, secant 32, lock 154, step 1253, pump 11, pfd 11 (ff_cold) |
| noise | 17.5 | 14.6 | 18.9 | 50.9 | 6 | knots 175, isf 793, pfd_edge 31 (ff_cold) |
| mismatch | 8.7 | 8.1 | 13.5 | 30.3 | 4 | knots 118, secant 40, lock 39, mismatch_drive 20, mismatch_nominal 24, seeds 495 (ff_cold) |
| pump, divider, ring_start and block benches | 7.6 | 7.9 | 8.1 | 23.6 | 5 | pump 94, divider 117, ring_start 115, bias_start 16, pfd 61, phase_buffer 29, vi_stage 9, cgm_bias 0 (ff_cold) |
| crossing, logic, reset (once) | 8.9 + 1.1 | | | 10.0 | 12 in all, with the flow | crossing 485, logic 59, reset 0.2 |
| Benches in all | | | | 377.9 | 180 before the faults | |

That `.ci/run` ran on a clean clone of c470908 with an empty HOME beside a copy of the shared folder, with nothing else on this 8-core machine, and gave every figure of the whole run of 1840b95, whose circuits and tables are the same. It ended in SIGNOFF OPEN (71 of 77 items) after 50 minutes of wall time and 346.2 CPU minutes in all (user and system time of `.ci/run` and everything it started, from `/usr/bin/time`). The benches took 343.5 CPU minutes, 377.9 on the slower machine by this run's yardstick of 20.0 s, against the 180 that the architecture gives the benches before the faults. The run of ccfd66a, before the bias filter, the current path at eight times, the ring at 1.5 times and the new loop filter, took 293.1 unscaled and 374.9 scaled, with a yardstick of 17.2 s. The yardstick is noisy here (16.1 to 26.5 s over earlier whole runs), and the vco bench, whose ring runs at 1.5 times its current now, rose 19% unscaled at ff_cold where the yardstick rose 16%, so most of the rise is the machine's. Only the crossing bench with logic and reset keeps to its line. run_budget stays in `signoff/pending` with these figures.

Every cut was checked against the run it replaced at one corner, and each bench's note in `doc/failures/` (the notes whose names end in run_time) gives the figures before and after. The short run of the loaded ring, which every ring fit is made of, waited 0.3 ns instead of 0.6 ns (0.45 ns since the ring went to 1.5 times its current, whose band 15 at ss_hot had not settled by 0.3 ns), and a run that reads no fb edge carries a tap_load in place of the divider and skips the plain Newton start of its operating point, about 10 to 20% less CPU a run with every frequency within 0.01% of the old form at the three corners. Each short run now holds two periods after the wait and reads every period of the eight phases, instead of the last two of three periods of p0, which took 5 to 31% off every bench with a ring fit in its check at tt against the run of 16d4288 (the note "Ring fit: the short run of the loaded ring"). The model bench took three cuts and still misses its line of 6 minutes. Its rows need 19 runs of the loaded ring, which come to about 7 minutes a corner on the slower machine before its model and block runs (the note on the model bench's run time). The temperature check and the drift rule's runs left the model bench for the temperature bench, and the model bench times its window-edge runs from its runs at preset. The settle bench times its table's runs from the band curve. The mismatch bench holds 1.3 periods a seed instead of 2.25 and runs band 8 at the window edges only where a count reaches two bands. The divider, pump, ring_start, bias_start and phase_buffer benches and the crossing bench run shorter transients or larger steps where their figures allow. The vco bench's shorter holds at each band switch left band 8 at ss_hot too few cycles in the run of 21e505e, so it runs in its earlier form.

What stands in the way is the cost of a simulated nanosecond. Nearly every transient runs at its 2 ps step limit, and a larger step stopped the vco, pfd and divider runs ("timestep too small" on the bias's start-up node or on ref) or moved the figures. The ring fits, the vco bench's one transient, the ISF transients and the whole-macro run all cost 17 to 27 CPU s a simulated nanosecond on this machine, and benches share no results, so every loop bench pays for its own fit. The lines would need the loaded ring's short runs at a few seconds each, for example runs of the ring and buffers with the bias held at its operating point, and a whole-macro run of half today's cost a nanosecond. The noise bench's ISF transients could not be cut, since its kicks sample the ISF's narrow peak and small changes of the waves moved the ring's share by up to 16%.

Earlier cuts also left every row and its limit as it was. Before the run of 623481e, the step run came to start from a snapshot instead of a 24 to 45 ns pre-roll, the settling run came to stop once settled, and the vco bench came to ramp each band over 6 ring cycles instead of 7. In the run of 63b7d68 the ring fits pick the band from the band curve on three bands instead of a binary search over four or five, each short fit run holds three periods after 0.6 ns instead of 2 ns, the step bench finds the lock voltage by one secant step instead of a four-point table, the long fit run lasts 4.6 ns instead of 6.6, and the settling run integrates with Gear's method in steps of up to 5 ps instead of the trapezoidal rule at 2 ps. The run before all these cuts took 259 CPU minutes on a machine shared with other simulations. In the run of e2a55fb the step run starts from a short pause after the macro's second feedback rise and holds 5 + 5 cycles instead of 6 + 10 after an 18 to 26 ns pre-roll, its transient runs on KLU, the drift bench's runs moved into the model bench, the model bench reuses the table's band 8 runs at its own temperature, and the pump bench runs its switching deck from the operating point at a 20 ps step. In the run of 7db3f66 the mismatch bench places each seed by one DC sweep of every seed's bias and vi_stage instead of 1 to 5 secant runs and holds 2.25 periods a run, and the noise bench runs only the settle bench's band-choice fit and 20 kicks instead of 24, which brought them from 22.6 to 44.7 and 16.9 to 23.0 CPU minutes a corner in the run of 7fa70bf to their figures in the run of 7db3f66.

The whole macro has 1,812 transistors (2,492 devices with the wire loads), by the counter of `make slice` over the leaf netlists of 40e7841. The bias filter, po and the reference branch at four units added 10 to the 1,802 before them. The ring's and the current path's extra current comes from more fins per unit, so they added no device. The count is 18% over the 1,535 that the macro had before the latch breaker, from which the architecture's cap of 15% for twice the core and buffer input units was counted. The step bench's whole-macro run at tt took 1,093.2 CPU seconds for its 47.7 ns in the whole run of c470908, 22.9 CPU seconds a nanosecond unscaled (772.9 s, 16.2 a nanosecond, in the run of 1840b95, on the same machine). A timed 2 ns slice of it at tt (`make slice`) took 27 CPU seconds after a 371-second start, so the 600 ns a closed transistor loop needs to settle would take over two hours a corner. That is why the lock rows use the two-run form. The settle bench settles with the behavioural ring and divider fitted at its corner and the transistor PFD, pump, dummy buffer, bias and filter. The step bench runs the whole macro on transistors from lock for 5 locked reference cycles, the 100 ps step and 5 more. Its ring fit ends with a 4.6 ns run of the ring, buffers, divider and bias alone at the lock voltage, and `wrnodev` writes that run's last node voltages. The macro starts from them, so its ring, divider and bias already run. The run pauses after the macro's second feedback rise and places the first reference edge on the next one, with cp_en half a period before it. Placing it on the edge that the fit's snapshot predicts put it 428 ps early at tt, as the note "Step run: the macro's feedback ran behind the fit's prediction" in `doc/failures/` describes, so the pause costs one feedback period. The whole-macro transient runs on KLU. A timed comparison at tt with the default SPARSE solver on the same deck gave the same figures to every printed digit, with 880 against 936 CPU seconds for the whole bench on a loaded machine, so the step deck keeps KLU and no deck with .noise uses it. The spur and the power come from the 4 whole reference periods before the step, the static phase error from the 5 locked cycles, and the model's agreement from the 5 cycles after the step. The settle bench runs from release until the loop has settled, counted in reference cycles. From the 16th cycle on it looks every 8 cycles at the last 16, and stops once each holds one feedback edge and their offsets lie within the lock rows' 5 ps peak to peak, or after 200 cycles, the acquisition budget of the architecture, and then holds 32 more cycles. It prints the stop's count as settle.settled_cycles and the whole run's as settle.run_cycles. It also counts the cycle slips from release to the stop as settle.slips (`measure.cycle_slips`): the span is cut at the midpoints between reference edges into one window around each, and a window holding n feedback edges counts |n - 1|, so a period with no feedback edge or with two counts one. At each check it prints the simulated time, which `make lock` and the bench's log show as the run goes.
