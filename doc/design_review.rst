Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases at the worst corners and reported faults they could show. A second
reading of the plan added five cases (R2-1 to R2-5). A reading of the first transistor loop, its
whole run and its crossing runs added R3-1 to R3-14, and the architecture was revised after it.
Each row gives the failing case, its severity, the fix, and the bench, row or pending entry that
covers it. A covering row that is still unmet is named with its pending key, and a fix that is not
built yet is named with the pending key that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A plain rvt gate on vctrl conducts little below about 0.25 V. Locking near the bottom of the
       window at N = 12 leaves Kvco at a fifth of its mid value, with fc near 1.9 MHz and 49° of
       phase margin.
     - high
     - vi_stage uses a degenerated rvt transconductor that stays monotonic and near-linear over the
       whole window. The model takes f(vctrl) per band, not one gain.
     - vi_stage bench rows on the slope spread; vco bench writes Kvco(vctrl) per band. The model
       bench's runs at N = 12, 14 and 16 (rows bandwidth_low, bandwidth_high, phase_margin,
       vctrl_window) and the temperature bench's check, which forces the band half a step plus one count
       off the target on each side through bypass.
   * - DR-2
     - The first loop values put the exact crossover at 7.53 MHz and 6.33 MHz at ff_cold. A linear
       5-bit trim has steps up to 9.7%, and a constant-gm pump current alone gives 6.21 MHz at
       ff_cold.
     - high
     - Ratiometric loop gain, with the pump and the ring's base current mirrored from one iref and
       the V-to-I slope set by a resistor of the filter's kind. Loop centred on the exact gain.
       Trim steps of at most 3%.
     - pump bench prints the pump current at each corner. The model bench's bandwidth and phase
       margin rows at every corner, on the trim table centred over the corners and crossings (R4-3).
   * - DR-3
     - The divider clocked straight from p0 loads one ring node, leaving 1.5 to 3 ps of systematic
       spacing error.
     - high
     - A tap_buffer on p0 feeds the divider, and seven loaded dummies sit on p1 to p7. The vco
       bench includes the divider, the tap buffers and every phase buffer with its lane load.
     - vco bench as built. The mismatch bench runs the same clock path, and its nominal run gives
       the systematic spacing (own row systematic_spacing) and its 20 seeds the row
       phase_spacing, with the figures of the whole run in the README.
   * - DR-4
     - A single always-on starving device leaves its offset unaveraged, rvt diodes driving lvt
       starving devices move the mirror gain over temperature, and the top band falls short at
       ss_hot.
     - high
     - Starving devices are rvt like their diodes, inverter cores lvt. The always-on part is B
       repeated unit instances, so at least 19 units conduct at the 4 GHz band. Band span set
       from the corners with margin.
     - vco bench rows tuning_low, tuning_high and band_overlap at every corner, and the units at
       the 4 GHz band (vco_units, and mismatch_units in the mismatch bench). The mismatch bench's
       row phase_spacing shows what the averaging gives, and it is missed (pending
       ``phase_spacing``). Its runs with the offsets on one block group at a time, outside CI,
       put the ring stages at 0.90 ps of spacing sigma at ss_hot against the 0.4 ps budgeted,
       in about equal shares from the starving units and the input devices.
   * - DR-5
     - An NMOS-input cp_buffer bottoms out at 0.29 to 0.35 V, so the lowest third of the window is
       untracked and the parked branch disturbs vctrl.
     - medium
     - Complementary input pair with nbias and pbias.
     - pump bench, row dummy_tracking.
   * - DR-6
     - A binary band search keeps the band on one side of the target, not the nearest, and never
       counts band 0.
     - high
     - Four binary steps, then the untried neighbour is counted and the nearer band kept.
     - Logic bench cases band_tie, search_ends_band_0 and search_ends_band_15 (rows logic_bench,
       logic_cases). The model bench's row vctrl_window.
   * - DR-7
     - A count-only lock detector can't see a frequency error under 1.56%, so a railed loop
       reports lock while slipping.
     - high
     - Slip detection from a div678 state sampled by the reference, plus the count.
     - div678 provides the slip output and the divider bench checks its edge position. Logic bench
       cases pump_disabled and vctrl_railed. The model bench's lock_time row takes the later of
       the lock flag and the phase settling within 5 ps.
   * - DR-8
     - With the ring's base current from the constant-gm core alone, the free-running frequency
       rises 1.7 to 2.2 times from -40 to 125 °C and lock is lost after a few kelvin.
     - high
     - iref is temperature-compensated in cgm_bias.
     - cgm_bias bench row on the iref spread over temperature. The temperature bench's drift_rule
       row and its temperature check, which holds lock at the far end after the
       measured drift as a step rather than a ramp.
   * - DR-9
     - A feedback counter sampled on the reference clock mid-change can read any value in lock.
     - high
     - The counter is started and stopped through two-flop synchronisers and read once stopped.
     - Logic bench cases aperture_0ps, aperture_late_5ps, aperture_early_5ps, aperture_late_20ps
       and aperture_early_20ps, 10,000 count windows each with every bit sampled within 20 ps of
       its change given a random value.
   * - DR-10
     - A closed transistor loop over 600 ns takes 50 to 250 minutes a corner, and a fallback built
       from the same fitted blocks agrees with the model by construction.
     - high
     - Two-run form. The settle bench settles with the behavioural ring and dividers fitted at the
       corner and transistor PFD, pump, buffer, bias and filter. The step bench runs the whole
       macro on transistors from lock with a 100 ps step.
     - settle and step benches, rows lock_typical, lock_corners, lock_start, step_count, step_sign.
       The timed slice is in the README. The step bench's row model_agreement compares the
       model's response to the same step from the same state, and ``tests/test_model.py`` feeds
       the comparison a response with twice the loop gain, which reads over 20%.
   * - R2-1
     - Calibrated at one temperature end, the loop must hold lock at the other. Half the fine
       range must cover the landing error plus the whole free-running drift, and the plan's loop
       gain leaves less.
     - high
     - No fix yet. At 4 GHz and tt half the fine range is 5.7%, while half a step, one count and
       the drift add up to about 12.9%. The loop gain caps the fine range near 13%.
     - The temperature bench's check (rows temperature_window and temperature_far_lock) and
       its drift_rule.
   * - R2-2
     - With outp = outn in every stage, alternating from stage to stage, every main inverter is
       satisfied and only the cross-coupled pairs oppose the state, so the ring can stay latched
       after supply ramp or power-down exit.
     - high
     - Fixed in ring_stage. For the common mode the four stages form an even loop, so the latch
       is stable, and stronger pairs stopped the low bands. Each stage now has a latch breaker.
       Two rvt stacks pull a detect node low only while both inputs are high, and a 16-fin lvt
       PMOS then pulls outp up, so the stage leaves the latch differential. From the latch the
       ring starts at every corner and both crossings. Band 15 counts 9 to 13 cycles in 2 ns.
       Band 0 counts 4 or 5, which is all that 2 ns hold at its frequency.
     - ring_start bench, own row ring_start. Met at ff_cold and at slow and cold, open in
       pending at tt and ss_hot with 4 cycles, limited by the band 0 period.
   * - R2-3
     - Bias start-up is never simulated, and the operating point can find the running state even
       where the start-up circuit fails.
     - medium
     - The bias_start bench starts cgm_bias from zero current with pd high and releases pd. It
       settles in 13 to 38 ns over the corners and 32 ns at slow and cold, inside the 0.2 µs wait.
     - bias_start bench, own row bias_start. The model bench measures the bias start and the
       preset settling at its corner, runs the model with both in it, and holds them to the start
       wait (own row model_start_wait).
   * - R2-4
     - Leaving hold, or one slip in bypass, starts a band search under live lanes.
     - medium
     - datring_ctrl clears locked and reacquires on the frozen or register codes, and searches
       only if that reacquisition times out.
     - Logic bench cases hold_drift_exit and bypass_slip.
   * - R2-5
     - In power-down the cross-coupled pairs hold half the ring nodes high, so four phase outputs
       stay high.
     - medium
     - phase_buffer has a pd input and a NOR stage in every path, so the output is low in
       power-down whatever the ring holds.
     - phase_buffer bench, own rows buffer_pd_level and buffer_pd_current.
   * - R3-1
     - At band 8 and mid-window the ring slows 6.8% (TT), 9.3% (SS) and 6.1% (FF) from -40 to
       125 °C at fixed code while half the fine range is 5.7%, so a loop calibrated cold loses
       lock once the die is hot. Every CI row calibrates at its own temperature and passes.
     - high
     - cgm_bias weights its PTAT part 13 fins against 27 CTAT fins over eight reference units, so
       iref rises 6 to 9% from -40 to 125 °C and takes back most of the ring's
       slowing. vi_stage copies vctrl/33 kΩ four times over nine base units, which gives about
       ±16 to ±23% of fine range. The pump's nominal current fell from 50.4 to 13.6 µA to hold
       the loop gain, and the trim table was generated again from a new characterisation.
     - Own row drift_rule of the temperature bench (the rule margin at every corner) and its
       temperature check (own rows temperature_window, temperature_bandwidth_low and
       _high, temperature_phase_margin, temperature_far_lock), with their figures in the README
       from the whole run.
   * - R3-2
     - At SS, 0.665 V, -40 °C with R -20% band 0 runs at 3.081 GHz at the bottom of the window, so
       the 3.0 GHz mode can't lock there. The CI corners pair SS with R +20% and hide it.
     - high
     - The fine range of R3-1 widens each band, so band 0 at the bottom of the window reaches
       about 2.35 GHz there.
     - Own rows crossing_cold_low, crossing_cold_high, crossing_hot_low, crossing_hot_high,
       crossing_cold_overlap and crossing_hot_overlap of the crossing bench, which builds both
       crossings' decks itself and runs once.
   * - R3-3
     - The PFD runs through the 60 ns of preset, starts with dn on release, drives vctrl to the
       pump's limit and slips one cycle, which adds about 200 ns to acquisition.
     - medium
     - The pfd has an enable port, which the macro drives from cp_en. rd_b, the gate after the RC
       reset delay, is a NAND of the delay node and en, so en low holds the delayed reset active:
       both latches stay cleared, up and dn stay off, and the loop closes from a clean PFD state at
       the first reference edge after cp_en rises. With en high the reset edge takes the same
       path as before, and the aligned pulse width moved by 0.2 to 0.5 ps.
     - Own row ``settle_slips`` (settle bench, whole reference periods gained or lost from release
       to the stop, zero): 0 at tt, ss_hot and ff_cold in ``signoff sim`` runs on 55aa70c,
       where tt started 492.7 ps late instead of 3.4 ns early. Own row ``pfd_disabled`` (pfd bench,
       up and dn with enable low over a ref and an fb rise, at most 70 mV): 0.19, 0.17 and 0.27 mV
       at tt, ss_hot and ff_cold.
   * - R3-4
     - The first whole run took about 210 CPU minutes, so adding the model, noise and mismatch
       benches stops every later landing on a 2-core machine.
     - high
     - Budget of 200 CPU minutes for the whole run (see R3-12).
     - README run-time table from the whole run of 7db3f66, 326.8 CPU minutes in all with
       nothing else on this machine, the noise and mismatch benches in it. The flow and fault
       runs are not in it yet, and six benches pass their budget a corner, so pending
       ``run_budget`` stays open.
   * - R3-5
     - The leaf schematics were grids of devices joined only by net labels, every wire load a
       separate capacitor symbol, written by drafting scripts that are not in the project.
     - medium
     - Every leaf is redrawn by hand as a wired schematic, with repeated units as vector
       instances and the wire loads in one code block. The schematics are the sources.
     - ``make compare-netlists BASE=fd977f1`` compared each new netlist with the one drawn before
       and reported the same devices, connections and sizes for all eleven leaves. The whole run
       on the redrawn cells is recorded in the README.
   * - R3-6
     - The latch breaker kicks only outp, and its dummy on outn matches capacitance, not current,
       so a dip of the detect node near a crossing leaves a systematic duty and spacing error that
       no nominal row measures.
     - medium
     - Measured first. In the mismatch bench's nominal run the kicked phases (p0 to p3) and the
       others have the same duty, and the systematic spacing stays within 0.2 ps, so the breaker
       needs no change.
     - The mismatch bench's nominal run, own rows systematic_spacing and detect_margin (the
       detect node's lowest level less vdd minus the kick device's threshold), with the
       figures of the whole run in the README.
   * - R3-7
     - The own row ring_start counts cycles in 2 ns, and band 0 at the top of the window holds only
       4 cycles there even from a differential start, so the row fails while the ring starts well.
     - low
     - The row ring_start now takes the cycles lost to the start from the latched state against
       the band's own free-running frequency in the same run, the worse of bands 0 and 15, at
       most one. The deck writes p0 and p4, and ``benches/ring_start.py`` reads them.
     - Own row ring_start of the ring_start bench at every corner. ``tests/test_ring_start.py``
       checks the count on made-up traces with a known delay, the worst band in both orders and
       missing, garbled, short and unsettled traces.
   * - R3-8
     - vi_stage's slope spread reaches 36% over the window at ss_hot and 134% at fast and hot
       with 0.665 V, because the output device has 0.2 V across it at the top of the window.
     - medium
     - The output device and its four copies are 300 nm long at 32 fins, so the copies follow it
       when it loses headroom at the top of the window.
     - vi_stage bench rows vi_slope_window and vi_slope_center at every corner. The crossing runs
       in ``doc/crossings.md``, where fast and hot with R +20% still reads 60.9% over the window
       and slow and cold with R -20% 17.6% over its centre, open in pending ``crossings``.
   * - R3-9
     - The rule with band 0's step, one count, the drift and the 20 mV margin needs about ±14% of
       fine range at TT, ±17.5% at SS and ±13% at FF, more than the first revision asked for.
     - high
     - The rule is computed per corner with the 20 mV margin by the temperature bench's
       runs, and the temperature check forces the worst landing on each side. The PTAT slope in
       iref and the wider fine range of R3-1 are built.
     - Own row drift_rule of the temperature bench and the temperature check's rows, with their
       figures in the README from the whole run.
   * - R3-10
     - With a 4-bit binary code the two crossings differ by 1.89 times at fixed code, so the 10%
       span margins and 19 conducting units at 4 GHz can't all hold at the slow-and-cold crossing.
     - high
     - The 19-unit rule holds at the CI corners, where the mismatch bench runs. About 16 units
       serve at the slow-and-cold crossing. The units are counted from the ring_stage netlist.
     - Own rows vco_units (vco bench, at least 19 at every corner), mismatch_units (mismatch
       bench, at least 19 at every corner) and crossing_cold_units (crossing bench, at least 16),
       with their figures in the README from the whole run.
   * - R3-11
     - After the drift the loop locks near a window edge, where the V-to-I slope may be 25% off,
       giving fc from 5.2 to 15.0 MHz. The temperature check looked only at the vctrl margin.
     - medium
     - The temperature check reports fc and phase margin at the far end and holds them to the
       bandwidth and phase-margin limits. The PTAT slope keeps the drift small, and the new
       vi_stage keeps its slope near the edges (R3-8).
     - Own rows temperature_bandwidth_low, temperature_bandwidth_high and
       temperature_phase_margin of the temperature bench at every corner. ``tests/test_model.py``
       checks the far-end point on a made-up table where the band just fails and just holds.
   * - R3-12
     - The first revision budgeted 180 CPU minutes with the step bench at 18, while the same
       content measured 29 to 35 minutes a corner and the whole run 211 to 217.
     - high
     - Budget of 200 CPU minutes in all. The step run starts from the node voltages at the end of
       its fit's run of the ring, buffers, divider and bias alone at the lock voltage, and keeps
       its cycles (5 + 5 since R4-10). The settling run stops by count once the lock rows' condition holds,
       and integrates with Gear's method in steps of up to 5 ps. The vco bench ramps each band
       in 6 ring cycles. The fits pick the band from a band curve through bands 0, 8 and 15 at
       preset, their short runs hold three periods after 0.6 ns, the step bench finds the lock
       voltage by one secant step, and the long fit run lasts 4.6 ns.
     - README run-time table from the whole run of e2a55fb, 189.1 CPU minutes. ``tests/test_loop_bench.py`` checks the snapshot's node mapping, the settling
       run's stop on toy decks, the band curve, the settled frequency and the secant. The model
       bench fits the ring at three bands and three control voltages instead of band sweeps,
       since carrying vctrl through the units missed by up to 1.6%, as its failure note says. The step
       bench takes 52.8 minutes at ff_cold on this machine, open as pending ``step_runtime``.
   * - R3-13
     - In hold nothing corrects the ring, and a 10 K rise at SS walks the phase a whole reference
       period every 0.6 µs while a frozen lock flag stays high.
     - medium
     - In hold, datring_ctrl keeps slip and count detection running, and a slip clears locked
       without a search.
     - Logic bench case hold_frequency_error.
   * - R3-14
     - At SS, 0.665 V, -40 °C with ss_hot's passives (R +20%) the operating point of the ring_start
       bench fails with a singular matrix on the band legs' internal nodes (kpa, kpb).
     - medium
     - Every band leg's inner node has a minimum keeper to its rail while its switch is open, and
       the V-to-I stage's tail is clamped in power-down. ``make crossings`` runs every block
       bench at SS and FF with R and C at both ends and writes ``doc/crossings.md``.
     - ring_start bench at ss_hot with ``--at temp=-40``, converged after the keepers. The crossing
       runs in ``doc/crossings.md``. What still has no level, and the crossing runs that fail, stand
       in pending ``floating_nodes`` and ``crossings``. The pump's preset island had no level
       while preset was released, and the step bench's pump run at ff_cold failed on it in the
       whole run of 8211740. A one-fin keeper pair now ties it to vdum then, and the step bench
       at ff_cold met its rows in the whole run of 0b44e3a.

A reading of the landed controller and model, its netlists, RTL, benches and a whole run repeated
on a clean clone, added R4-1 to R4-9, and a review of the revised plan added R4-10 to R4-13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The settling run stops at the first check whose last 16 offsets span 5 ps, and that span is
       the lock rows' figure, so lock_typical and lock_corners can't fail once the run stops. At
       tt it stopped with the offset still rising 0.26 ps a cycle.
     - high
     - After its stop the settling run goes on for a fixed 32 reference cycles. The wander is
       taken over the last 16 of them, and the means of the last two 16-cycle windows must agree
       within 1 ps.
     - Own row settle_hold of the settle bench at every corner, with lock_typical and
       lock_corners over the last 16 held cycles. Met at tt and ff_cold, open in pending
       ``settle_hold`` at ss_hot (1.74 ps), where the loop still drifts on its slower zero. ``tests/test_loop_bench.py`` feeds the hold
       figure a 0.3 ps a cycle ramp, which fails, and a settled exponential, which passes.
   * - R4-2
     - The settle and step benches ran band 8 and trim 16 at tt, N = 16, while the controller
       keeps band 7 on a count tie and loads trim 8, the other side of the window. Dummy
       tracking and the dn current were measured at code 16 only.
     - high
     - The settle and step benches find every band the controller's count rule can reach on
       their own fit (``python/datring/calibration.py``), run the one whose lock point lies
       nearer the window's edge, load its trim from the generated table and print the
       reachable bands, the band and the trim. The pump bench adds the lowest and highest codes
       the table holds.
     - settle and step benches at every corner (figures reachable_low, reachable_high, band,
       trim). They run the model bench's pick at tt and ff_cold. At ss_hot the model kept band
       10 and the benches run band 11, the other reachable band, whose lock point lies nearer the
       edge, as R4-12 asks. Pump bench row dummy_tracking over codes 0, 16 and 19 at every corner.
       ``tests/test_calibration.py`` checks the count rule on known band sets.
   * - R4-3
     - The trim table came from the tt tables alone, which was most of bandwidth_low's miss at
       ss_hot (5.91 MHz).
     - high
     - ``make characterise`` measures the pump at every code and the loaded ring by direct runs at
       the three corners and both crossings, and the generator centres each entry on the loop
       gains of every point whose search can land on it.
     - ``tests/test_tables.py`` (known tables at two points, a missing or garbled point fails).
       The model bench's rows bandwidth_low and bandwidth_high at every corner.
   * - R4-4
     - A ring that stops in lock could be declared locked again, since a count window whose
       feedback side never answered read the counter's last value. An acquisition that never
       locked retried forever with no status.
     - high
     - A window whose feedback never answered its stop handshake holds no count, clears locked
       and can't pass a search step or the lock check. Two acquisition timeouts with no lock
       between raise the fault bit (status[7]) and cal_fail.
     - Logic bench cases fb_stop_window_0 to fb_stop_window_56, fb_stop_bypass, fb_stop_hold and
       acquire_timeouts. ``doc/failures/ctrl_dead_ring_lock.md``.
   * - R4-5
     - div678's slip state is not symmetric about fb's rise at N = 16, while the model and the
       logic bench's loop used ±0.1875 at every ratio, so the model's lock flag was stricter than
       the circuit's.
     - medium
     - The divider bench prints the slip edges per ratio, and ring_osc.va and the logic bench's
       loop take them (3 ring cycles before fb's rise at every ratio, 5 after at N = 16 and 3
       after at N = 14 and 12).
     - Divider bench figures per ratio, ``tests/test_ring_osc.py``, and the logic bench cases
       dead_pump_fast_0p7 and dead_pump_slow_0p7. These show that a dead pump within 0.78% can
       still raise locked for a few cycles each beat in either direction, since the window is
       half a reference period wide. That is a limit of the 64-cycle slip-free rule, and no
       change was made to it.
   * - R4-6
     - The model's Kvco is the derivative of its fit and was never compared with the circuit's.
     - medium
     - The model bench runs the loaded ring 20 mV either side of each locked point and compares
       the Kvco.
     - Own row model_kvco of the model bench at every corner.
   * - R4-7
     - The pfd bench loaded its pump with an ideal iref and ideal sources on vctrl and vdum.
     - low
     - The load pump is biased by cgm_bias and drives cp_buffer and loop_filter, as in the macro.
     - pfd bench at every corner, with every pfd row unchanged to within 0.01 ps.
   * - R4-8
     - Three as_printed exceptions had no reason, pd_current_ua's sign was not guarded, a pending
       row quoted stale figures, and vctrl floats in power-down while the start wait was checked
       from 0.2 V.
     - low
     - Each exception has its reason, the phase buffer bench takes the magnitude of each
       power-down current, and the pending rows quote the whole run of e2a55fb. The preset
       is not held in power-down, so the model bench checks the bias start and the preset
       settling from 0 V.
     - phase_buffer bench, ``tests/test_clock_benches.py``. Own row model_start_wait of the model
       bench at every corner.
   * - R4-9
     - The whole run took 244 CPU minutes on an idle machine before the noise, mismatch, fault
       and flow runs, past what a 2-core CI can finish in 120 minutes.
     - high
     - The step run starts from a pause after the macro's second feedback rise instead of an 18
       to 26 ns pre-roll and holds 5 + 5 cycles, the drift bench's runs go into the model bench,
       the pump bench runs from its operating point, and the step deck runs on KLU, chosen by one
       timed comparison with SPARSE at tt (same figures, 880 against 936 CPU seconds).
     - README run-time table from the whole run of 7db3f66: 326.8 CPU minutes, with the step
       bench at 19.3 to 23.9 minutes a corner, the noise bench at 10.6 to 16.0 against 4 and the
       mismatch bench at 10.1 to 15.5 against 6. Pending ``run_budget`` for the benches still
       over their budget and the runs not built yet.
   * - R4-10
     - With 2 or 3 cycles after the step, a model with half the loop gain reads 11.7 to 19.7%
       against the 20% limit and passes.
     - high
     - Five locked cycles, the step and five more. The agreement is taken over the five after
       the step and the spur over four whole periods before it.
     - Step bench at every corner. ``tests/test_model.py`` feeds the comparison charge-pump loop
       responses with half and double the gain over five cycles, which read 25% and 35%.
   * - R4-11
     - With no count clearing locked, a stopped ring restarts the search, whose windows all read
       no count, and the controller searches forever with every status bit low. A ring at a
       tenth of its speed does the same, and cal_fail blinks at each restart.
     - high
     - A no-count window in the search raises cal_fail and the fault bit at once and the
       sequence starts again. cal_fail holds until a search succeeds.
     - Logic bench cases fb_tenth_from_lock, fb_tenth_from_reset, ring_never_starts and
       ring_starts_late.
   * - R4-12
     - At tt, N = 16 the search keeps band 7 or band 8 depending on how a fractional count reads,
       and a bench that runs one deterministic pick covers only one of them.
     - medium
     - Every band that a count can reach owns its table entry, and the settle and step benches
       run the reachable band whose lock point lies nearer the window's edge.
     - ``tests/test_tables.py`` and ``tests/test_calibration.py`` with a fractional count near a
       boundary. The settle and step benches print both reachable bands.
   * - R4-13
     - At FF, 0.665 V, 125 °C with R and C +20% the search lands on an entry centred on ss_hot's
       Kvco, and the ring there has about 1.3 times that, putting the bandwidth over 10 MHz.
     - medium
     - Entries are centred on the geometric middle of the gains at the corners, the crossings
       and half a step plus one count either side, with Kvco from direct runs of the loaded ring.
     - ``rtl/characterisation/trim_record.txt`` from ``make tables``: every entry's fc over its
       landings lies within 6.84 to 9.64 MHz at the five points. The crossing runs of the model
       itself were not made.

A reading of the noise and mismatch landing, with its whole run repeated on a clean clone of a
slower machine, added R5-1 to R5-4, and a review of the revised budgets added R5-5 to R5-9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Random jitter is 17.7, 17.5 and 16.1 ps against 4 ps. The first budget had no line for
       the starving current's own noise, and vi_stage's base units with cgm_bias put about
       157 nV/√Hz at vctrl at 1 MHz (tt, N = 16).
     - high
     - A budget line of 2.4 ps for the current path, with the base units' gate line filtered
       (2 MΩ, 2.5 pF to vdd, bypassed while preset is high), the current path at eight times its
       current, the ring at 1.5 times its current and the loop filter at a quarter of its
       resistance with the pump at four times.
     - Noise bench at every corner, which prints each source against its budget line. In the
       whole run of 1840b95 random jitter is 2.91, 3.09 and 2.76 ps at tt, ss_hot and ff_cold
       (row ``random_jitter`` met), with the current path at 2.30, 2.22 and 2.28 ps and the ring
       at 1.50, 1.88 and 1.30 ps. The reference line is over its 0.1 ps by 0.01 to 0.02 ps.
   * - R5-2
     - The bias filter of the branch bias-filter lifts the base units' gate line through its
       resistor's leakage at ss_hot, and the step bench at tt lost its lock run there.
     - high
     - Leakage shift of vbn at most 0.5 mV at 125 °C, and every snapshot or uic start charges the
       filter capacitor from vdd. The filter has no power-down clamp, so its leakage is the base
       gates' alone, and the step run gives vdd its level in its .ic and holds the filtered line
       at the snapshot's value for its first 2 ns.
     - A DC run by hand of cgm_bias and vi_stage (vbn moves 0.023 mV at ss_hot, note "vi_stage:
       bias noise sets the random jitter"). Step bench at every corner in the whole run of
       1840b95 (model_agreement 6.11, 5.45 and 8.06%, count error 0) and ``loop.filter_hold``'s
       tests. The model bench's start-up from 0 V counts the filtered line in bias_start_ns,
       79.1, 125.0 and 47.5 ns in that run, with model_start_wait met.
   * - R5-3
     - settle_hold is missed at tt (1.83 ps) and ss_hot (2.08 ps), because after the stop the
       offset still moves on the tail that decays at 1/(R·C1).
     - medium
     - The zero, the landing error or both chosen so that the tail dies within the acquisition
       budget, with the phase margin kept at both RC corners. The loop filter is 2.95 kΩ, 24 pF
       and 0.24 pF with the pump at four times. C1 at 23 to 28 pF was tried and left at 24 pF.
     - Settle bench at every corner: 1.02, 0.39 and 0.24 ps in the whole run of 1840b95, so the
       row is missed at tt by 0.02 ps. The model's bandwidth and phase-margin rows (worst 59.0°)
       and the temperature check (worst 57.9°) are met there. Pending ``settle_hold``.
   * - R5-4
     - With no offsets the buffer outputs sit at 48.14 to 48.51% at ss_hot, and a shift of one
       buffer side centres one corner and breaks another.
     - medium
     - The systematic duty centred over the three corners by cross-coupled complementary phases,
       a complementary first stage or a balanced ring. Not built yet.
     - Mismatch bench's nominal run and the phase_buffer bench. Pending ``duty_low``.
   * - R5-5
     - The core input devices alone give 0.62 ps of spacing sigma at ss_hot, so the spacing
       levers on the starving units and the buffers leave a worst pair near 2.64 ps.
     - high
     - A budget line of 0.45 ps for the core input devices, with twice the core units and twice
       the buffer's first-stage units. Not built yet.
     - Mismatch bench at every corner and its split by block group outside CI. Pending
       ``phase_spacing``.
   * - R5-6
     - A 1.8 ps line for the current path leaves no headroom at 0.665 V, and a filter on every
       bias line would catch vbn and vbp, which carry the loop.
     - high
     - The line is 2.4 ps with about eight times the current. vbn and vbp are never filtered.
       gm/I was not halved, for the headroom reasons in the note "vi_stage: the starving
       current's own noise sets the random jitter".
     - Noise bench at every corner: the current path gives 2.30, 2.22 and 2.28 ps in the whole
       run of 1840b95. The vi_stage bench's slope rows at every corner in that run, and the
       vi_stage deck at both crossings on the branch it was first drawn on, recorded in that
       note.
   * - R5-7
     - The run-time budgets added up to 282 CPU minutes while the run was to fit in 200, and the
       model-row fault alone would have rerun a 30-minute model bench at three corners.
     - medium
     - Budgets that add up within CI's time, each bench's fit made cheap first, and the
       temperature check moved out of the model bench into a temperature bench of its own.
     - README run-time table from the whole run of c470908, 343.5 CPU minutes unscaled and
       377.9 scaled by its yardstick of 20.0 s, over 180 (293.1 and 374.9 in the run of
       ccfd66a). Pending ``run_budget``.
   * - R5-8
     - More ring current from starving devices at twice the length with each unit keeping its
       fins would need four times the units, about 900 more devices.
     - medium
     - The extra current comes from more fins per unit, and only the core and buffer input
       units double, within a 15% rise of the device count. The ring's 1.5 times and the current
       path's eight times come from fins alone. The doubled core and buffer units are not built
       yet.
     - The macro's device count in the README, 1,812 transistors, 10 more than before this
       change but 18% over the 1,535 from which the cap was counted. The step bench's
       whole-macro run at 22.9 CPU seconds a nanosecond at tt (whole run of c470908). Pending
       ``phase_spacing``.
   * - R5-9
     - CPU minutes measured on one machine don't hold on another. The same benches took 327 CPU
       minutes on one machine and 463 on a slower one, so a run within budget on the first would
       pass CI's 120 minutes on 2 cores of the second.
     - high
     - Budgets in CPU minutes on the slower machine, with a yardstick deck of fixed work (a
       31-stage inverter ring) run in every CI and printed beside the benches' times, so that a
       figure from any machine scales to it. 180 CPU minutes before the faults, 210 with them.
     - ``make yardstick`` in ``.ci/run`` and ``tests/test_yardstick.py``. README run-time table,
       from the whole run of c470908. Pending ``run_budget``.
