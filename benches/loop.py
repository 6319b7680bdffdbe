#!/usr/bin/env python3
"""Closed-loop benches: settle and step."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure, model  # noqa: E402
from datring.ring_fit import (  # noqa: E402
    F_REF, T_REF, DIVIDE, F_TARGET, WINDOW_EDGE, DIVIDER_RUN, LEVELS, distinct_times,
    choice_figures, supply, control, band_lines, trim_lines, ndiv_lines, pwl, clock_pwl, deck,
    levels_present, fit_ring, compile_model, SNAPSHOT_SKIPPED, SNAPSHOT_PORTS, SNAPSHOT_INSIDE,
    SNAPSHOT_OUTSIDE, snapshot_values)
from datring.spice import (CORNERS, SimulationError, bench_corner, measures,  # noqa: E402
                           print_figures, progress, read_wrdata, run_deck)

START_ERROR = 500e-12
# The lock-time budget gives acquisition 200 reference cycles. At ss_hot on band 11 the loop
# met the stop condition after 168.
SETTLE_CYCLES = 200
WANDER_CYCLES = 16
WANDER_LIMIT = 5e-12
CHECK_CYCLES = 8
HOLD_CYCLES = 32
LOCK_CYCLES = 5
STEP_CYCLES = 5
SPUR_CYCLES = 4
PHASE_STEP = 100e-12

# settling run
PRE_RUN = 60e-9
PROGRESS = "settling run:"
FIRST_REF = 2e-9
# The settling run integrates with Gear's method in steps of up to 5 ps, which at tt took
# under half the points of the trapezoidal rule at 2 ps. With the trapezoidal rule a 5 ps
# step stopped at ff_cold with "timestep too small" on the bias start-up node. Gear's
# damping touches no oscillator here, since the ring is behavioural. At 10 ps Gear stopped
# on ref.
SETTLE_STEP = 5e-12
PRESET_HOLD = 3e-3

# whole-macro run. Restarted from the fit's snapshot, the macro's fb ran 0.43 ns behind the
# fit's edges at tt, and its ring period settled from 249.5 to 249.9 ps over the first 3 ns.
# So the run pauses after PAUSE_EDGES fb rises, then places the reference on the next fb
# rise that the fit's fb period predicts from the last one, with cp_en half a period before.
STARTED = 0.2e-9
PAUSE_EDGES = 2
PAUSE_TRIES = 8
STEP_STEP = 2e-12
REF_EDGE = 20e-12
ENABLE_EDGE = 50e-12
# KLU, on this deck only, since it breaks .noise
STEP_SOLVER = [".options klu"]


# the model's step run, its ref edges fast since its PFD samples them as logic
MODEL_FIRST_REF = 2e-9
MODEL_REF_EDGE = 2e-12



# figures

def count_error(ref_edges, fb_edges, start, stop):
    """Feedback edges minus reference edges inside [start, stop), in magnitude."""
    ref_edges = measure.series("ref edges", ref_edges, 0)
    fb_edges = measure.series("fb edges", fb_edges, 0)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}) is empty")

    def inside(edges):
        return int(np.count_nonzero((edges >= start) & (edges < stop)))

    if inside(ref_edges) == 0:
        raise ValueError("no reference edge inside the window")
    return abs(inside(fb_edges) - inside(ref_edges))


def correction_pct(before, after, step):
    """Share of a reference phase step removed by the loop, in percent.

    before and after are fb-minus-ref offsets in lock before the step and at the end of the
    run. A step delaying the reference by `step` moves the offset to before - step at once,
    so 0 % means the loop did nothing and a negative share means it moved the wrong way.
    """
    before = measure.series("before", before)
    after = measure.series("after", after)
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and not zero, got {step}")
    start = np.mean(before) - step
    return float(100 * (np.mean(after) - start) / step)


# settle

def ring_model(corner, fit):
    """The Verilog-A ring's model line, its polynomial fitted to the table at the fit's band."""
    table = [(fit["band"], v, f) for v, f in zip(fit["vctrl"], fit["f"])]
    ring = model.fit_ring(table, WINDOW_EDGE, corner.vdd - WINDOW_EDGE)
    return ring, ring.model_line("ringmodel", fit["delay"])


def settle_deck(corner, run_dir, fit, osdi, cycles=SETTLE_CYCLES):
    """Fitted ring model with the transistor pfd, pump, cp_buffer, bias and filter.

    The run starts with uic, because the PFD's latches leave the operating point to gmin
    stepping. The bias starts up while preset holds vctrl, and the reference already runs,
    so that the PFD is in its normal cycle when cp_en rises between two reference edges.
    """
    vdd = corner.vdd
    first = FIRST_REF + np.ceil((PRE_RUN - FIRST_REF) / T_REF) * T_REF
    stop = first + (cycles - 0.5) * T_REF
    edges = np.arange(FIRST_REF, stop, T_REF)

    # phase so that the fb edge after the first settling ref edge is START_ERROR late
    ring, model_line = ring_model(corner, fit)
    f_start = float(ring.frequency(fit["band"], fit["preset"]))
    phase = DIVIDE + f_start * fit["delay"] - f_start * (first + START_ERROR)
    preset = fit["preset"]

    body = supply(vdd) + control("pd", "pd", 0) + trim_lines(fit["trim"], vdd)
    body += band_lines(fit["band"], vdd) + ndiv_lines(vdd)
    body += control("preset", "preset", pwl([(0, vdd), (PRE_RUN, vdd), (PRE_RUN + 50e-12, 0)]))
    body += control("cpen", "cp_en", pwl([(0, 0), (PRE_RUN, 0), (PRE_RUN + 50e-12, vdd)]))
    body += [f"vref ref_drive 0 {clock_pwl(edges, vdd)}", "rref ref_drive ref 100"]
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "nring vdd 0 vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 fb slip b0 b1 b2 b3 ndiv0 ndiv1 ringmodel",
             model_line,
             "xpfd vdd 0 cp_en ref fb up upb dn dnb pfd",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             "xlf vctrl 0 loop_filter",
             f".ic v(phase)={phase:.9g} v(vctrl)={preset:.6g} v(xlf.zero)={preset:.6g} v(vdum)={preset:.6g}",
             ".option method=gear"]
    controls = settle_controls(vdd, first, cycles) + ["wrdata settle.txt v(ref) v(fb) v(vctrl)"]
    return deck("settling run", corner, run_dir, body, controls, osdi=osdi), first


def fb_rising_lines(half):
    """Control lines for the samples that end a rising fb crossing so far.

    `rising` is 1 at each such sample and `later` holds the sample times, `last` long. A
    sample at the level counts as high, as in measure.crossings.
    """
    return [f"let high = v(fb) ge {half}",
            "let last = length(high) - 1",
            "let rising = high[1,last] * (1 - high[0,last - 1])",
            "let later = time[1,last]"]


def settle_controls(vdd, first, cycles=SETTLE_CYCLES, step=SETTLE_STEP):
    """Run from release until the loop has settled, then hold, counted in reference cycles.

    Every CHECK_CYCLES cycles from WANDER_CYCLES on, the run pauses half a cycle after the
    last reference edge and looks at the fb edge in each of the last WANDER_CYCLES
    reference periods. Once each period holds one fb edge and their offsets from the
    reference lie within WANDER_LIMIT peak to peak, it runs HOLD_CYCLES more cycles and
    stops, so that the lock figures come from the hold. A run that has not settled after
    `cycles` cycles stops there.
    """
    half = f"{vdd / 2:g}"
    longest = first + (cycles + HOLD_CYCLES + 1) * T_REF
    # A measured time keeps only the 7 digits that meas prints, 0.1 ps at 400 ns, so the
    # offset is measured as one trig and targ difference, which keeps them all.
    offset = (f"meas tran offset trig v(ref) val={half} rise=1 td=$&opening "
              f"targ v(fb) val={half} rise=1 td=$&opening")
    return [
        f"let period = {T_REF:g}",
        f"let first = {first:.9g}",
        f"let cycles = {WANDER_CYCLES}",
        "let now = first + (cycles - 0.5) * period",
        "let done = 0",
        "stop when time > $&now",
        f"tran 1p {longest:.6g} 0 {step:.3g} uic",

        "while done eq 0",
        "let now_ns = now * 1e9",
        f'echo "{PROGRESS} $&now_ns ns simulated, $&cycles reference cycles from release"',
        *fb_rising_lines(half),
        "let good = 1",
        "let latest = -1",
        "let earliest = 1",
        f"let count = cycles - {WANDER_CYCLES}",
        "while count lt cycles",
        "let opening = first + (count - 0.5) * period",
        "let closing = opening + period",
        "let inside = mean(rising * (later ge opening) * (later lt closing)) * last",
        "if inside gt 1.5",
        "let good = 0",
        "end",
        "if inside lt 0.5",
        "let good = 0",
        "end",
        "if good eq 1",
        offset,
        "if offset gt latest",
        "let latest = offset",
        "end",
        "if offset lt earliest",
        "let earliest = offset",
        "end",
        "end",
        "let count = count + 1",
        "end",
        "if good eq 1",
        f"if latest - earliest le {WANDER_LIMIT:g}",
        "let done = 1",
        "end",
        "end",
        "if done eq 0",
        f"if cycles ge {cycles}",
        "let done = 2",
        "else",
        f"let cycles = cycles + {CHECK_CYCLES}",
        "let now = first + (cycles - 0.5) * period",
        "delete all",
        "stop when time > $&now",
        "resume",
        "end",
        "end",
        "end",
        'echo "settle_cycles = $&cycles"',

        # hold
        "let total = cycles",
        "if done eq 1",
        f"let total = cycles + {HOLD_CYCLES}",
        "let now = first + (total - 0.5) * period",
        "delete all",
        "stop when time > $&now",
        "resume",
        "end",
        'echo "run_cycles = $&total"',
    ]


def settle(corner, run_dir, plot=None):
    fit = fit_ring(corner, run_dir)
    osdi = compile_model(run_dir)
    text, first = settle_deck(corner, run_dir, fit, osdi)
    progress(f"settling run: preset holds vctrl for {PRE_RUN * 1e9:g} ns, then the loop runs from release "
             f"until it has settled, at most {SETTLE_CYCLES} reference cycles, and holds {HOLD_CYCLES} more")
    found = measures(run_deck(text, run_dir, "settle", stream=PROGRESS))
    if "settle_cycles" not in found or "run_cycles" not in found:
        raise SimulationError("the settling run printed no cycle count")
    time, values = distinct_times(*read_wrdata(Path(run_dir) / "settle.txt", 3))
    vdd = corner.vdd
    end = first + (found["run_cycles"] - 0.5) * T_REF
    if abs(time[-1] - end) > T_REF / 4:
        raise SimulationError(f"the settling run ended at {time[-1] * 1e9:.2f} ns, not at {end * 1e9:.2f} ns "
                              f"after {found['run_cycles']:g} cycles")

    # preset must have held vctrl through the bias start-up
    start_vctrl = float(np.interp(PRE_RUN, time, values[:, 2]))
    if abs(start_vctrl - fit["preset"]) > PRESET_HOLD:
        raise SimulationError(f"vctrl at release is {start_vctrl * 1e3:.1f} mV, preset is {fit['preset'] * 1e3:.1f} mV")

    ref = measure.crossings(time, values[:, 0], vdd / 2)
    fb = measure.crossings(time, values[:, 1], vdd / 2)
    offsets = measure.phase_offsets(ref, fb)
    near = kept_fb_edges(ref, fb)
    keep = near > first - T_REF / 2
    offsets, near = offsets[keep], near[keep]
    if offsets.size < 2 * WANDER_CYCLES + 1:
        raise SimulationError(f"only {offsets.size} fb edges lie near a ref edge after release")
    if abs(near[0] - first) > T_REF / 2:
        raise SimulationError("no fb edge near the first reference edge after release")

    kvco = measure.kvco(fit["vctrl"], fit["f"])
    figures = {"start_error_ps": 1e12 * offsets[0],
               "slips": measure.cycle_slips(ref, fb, PRE_RUN, time[-1]),
               "phase_wander_ps": 1e12 * measure.wander(offsets, WANDER_CYCLES),
               "hold_shift_ps": 1e12 * measure.hold_shift(offsets, WANDER_CYCLES),
               "final_offset_ps": 1e12 * float(np.mean(offsets[-WANDER_CYCLES:])),
               **choice_figures(fit),
               "preset_mv": 1e3 * fit["preset"],
               "final_vctrl_mv": 1e3 * float(np.interp(ref[-1], time, values[:, 2])),
               "kvco_ghz_per_v": 1e-9 * float(np.interp(fit["preset"], measure.midpoints(fit["vctrl"]), kvco)),
               "divider_delay_ps": 1e12 * fit["delay"],
               "band_fit_error_pct": fit["fit_error_pct"],
               "settled_cycles": found["settle_cycles"],
               "run_cycles": found["run_cycles"]}
    if plot:
        plot_settle(plot, time, values[:, 2], near, offsets, corner)
    return figures


def plot_settle(path, time, vctrl, near, offsets, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(time * 1e9, vctrl * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(near * 1e9, offsets * 1e12, ".", markersize=3)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Settling at {corner.name}, N = {DIVIDE}")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


# step

# Under uic the nodes that only device charge holds jump at the first step, and the jump
# couples into vi_stage's bias filter, which Rf and Cf then keep for 5 us. So the step run
# holds the filtered line at the snapshot's value through a bench switch until they settle.
FILTER_NODE = "xmacro.xvco.xvi.vptf"
FILTER_HOLD = 2e-9


def filter_hold(state, vdd):
    """Lines that hold FILTER_NODE at its value in the .ic lines state for FILTER_HOLD."""
    found = re.findall(r"v\(" + re.escape(FILTER_NODE) + r"\)=(\S+)", " ".join(state))
    if len(found) != 1:
        raise SimulationError(f"the state gives {FILTER_NODE} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"the state gives {FILTER_NODE} as {found[0]}") from None
    if not 0 < value < vdd:
        raise SimulationError(f"the state gives {FILTER_NODE} at {value:g} V, outside the supply")
    gate = f"pwl(0 {vdd:g} {FILTER_HOLD:g} {vdd:g} {FILTER_HOLD + 50e-12:g} 0)"
    return [f"vfilterhold filter_hold 0 {value:.6g}", f"vfiltergate filter_gate 0 {gate}",
            f"sfilterhold {FILTER_NODE} filter_hold filter_gate 0 filter_switch",
            f".model filter_switch sw vt={vdd / 2:g} ron=100 roff=1e15"]


def macro_lines(fit, vlock, vdd, ref, cp_en, state):
    """The whole macro on transistors with its lane loads, started with uic from a given state."""
    body = supply(vdd) + control("pd", "pd", 0) + control("preset", "preset", 0)
    body += control("cpen", "cp_en", cp_en)
    body += band_lines(fit["band"], vdd) + trim_lines(fit["trim"], vdd) + ndiv_lines(vdd)
    body += [f"vref ref_drive 0 {ref}", "rref ref_drive ref 100"]
    body += ["xmacro vdd 0 pd ref fb slip cp_en preset ndiv0 ndiv1 b0 b1 b2 b3 bb0 bb1 bb2 bb3 "
             "t0 t1 t2 t3 t4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl datring",
             "cfb fb 0 {1f*cap_scale}", "cslip slip 0 {1f*cap_scale}"]
    body += [f"xlane{k} ph{k} 0 lane_load" for k in range(8)]
    # vdd gets its level in the .ic too. Without it vdd starts at 0 V under uic, and its first
    # step lifts every node that a capacitor ties to vdd, such as vi_stage's bias filter.
    body += state + [f".ic v(vdd)={vdd:g} v(vctrl)={vlock:.6g} v(xmacro.xlf.zero)={vlock:.6g} v(xmacro.vdum)={vlock:.6g}"]
    return body + filter_hold(state, vdd)


def snapshot_state(text):
    """.ic lines for the macro from the ring fit's node voltages, as wrnodev writes them.

    Ring, buffers, divider and bias nodes move under xmacro, ports keep their names, and
    the fit's own sources are left out. Any other node fails, since the two decks must
    hold the same clock path.
    """
    values = []
    for node, value in snapshot_values(text):
        head = node.split(".")[0]
        if node in SNAPSHOT_SKIPPED:
            continue
        if node in SNAPSHOT_PORTS or head in SNAPSHOT_OUTSIDE:
            values.append((node, value))
        elif head in SNAPSHOT_INSIDE:
            values.append(("xmacro." + node, value))
        else:
            raise SimulationError(f"snapshot node {node} has no place in the macro")
    if not any(node == "xmacro.p0" for node, _ in values) or not any(node == "fb" for node, _ in values):
        raise SimulationError("the snapshot holds no ring or fb node")
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in values[start:start + 8])
            for start in range(0, len(values), 8)]


def first_pause(fb_edge, snapshot_time, interval):
    """Time in the macro run by which PAUSE_EDGES fb rises after STARTED should have passed.

    The macro starts from the fit's state at snapshot_time, so its fb edges follow the
    fit's last fb rise at the fb period `interval`. A quarter period is added for the
    edges to complete.
    """
    if not np.isfinite(interval) or interval <= 0:
        raise ValueError(f"fb period {interval} is not a positive number")
    if not np.isfinite(fb_edge) or not np.isfinite(snapshot_time) or snapshot_time < fb_edge:
        raise ValueError("the snapshot must come after the last fb edge")
    edge = fb_edge - snapshot_time
    while edge <= STARTED:
        edge += interval
    return float(edge + (PAUSE_EDGES - 1) * interval + interval / 4)


def idle_pulse(vdd, edge):
    """A pulse source held low for the run, whose timing the control block sets later."""
    return f"pulse(0 {vdd:g} 1 {edge:g} {edge:g} 1 2)"


def locked_ref_edges(first):
    """Reference rises from the first locked edge, the last STEP_CYCLES late by PHASE_STEP."""
    total = LOCK_CYCLES + STEP_CYCLES
    return first + np.arange(total) * T_REF + np.where(np.arange(total) >= LOCK_CYCLES, PHASE_STEP, 0.0)


def locked_step_controls(vdd, pause, interval):
    """Pause after PAUSE_EDGES fb rises, place ref and cp_en on the next one, step ref, stop.

    If fewer rises have passed at `pause`, the run goes on a quarter period at a time,
    PAUSE_TRIES times at most. The first reference rise comes on the first fb rise, at the
    fb period `interval` from the last one, that leaves half a period for cp_en after the
    pause. A pulse source altered at a pause takes its new timing from there on.
    """
    half = f"{vdd / 2:g}"
    high_time = f"{T_REF / 2 - REF_EDGE:.6g}"
    ref = f"@vref[pulse] = [ 0 {vdd:g} $&delay {REF_EDGE:g} {REF_EDGE:g} {high_time} {T_REF:g} ]"
    total = LOCK_CYCLES + STEP_CYCLES
    longest = pause + (PAUSE_TRIES + total + 4) * T_REF
    return [
        f"let period = {T_REF:g}",
        f"let now = {pause:.6g}",
        "let tries = 0",
        "let found = 0",
        f"stop when time > {pause:.6g}",
        f"tran 1p {longest:.6g} 0 {STEP_STEP:.3g} uic",

        # rising fb edges so far, since a measure past the first would fail the run
        "while found eq 0",
        *fb_rising_lines(half),
        f"let rises = mean(rising * (later gt {STARTED:g})) * last",
        f"if rises gt {PAUSE_EDGES - 0.5:g}",
        "let found = 1",
        "else",
        "let tries = tries + 1",
        f"if tries gt {PAUSE_TRIES}",
        f'echo "fewer than {PAUSE_EDGES} fb rises after {PAUSE_TRIES} pauses"',
        "quit",
        "end",
        "let now = now + period / 4",
        "delete all",
        "stop when time > $&now",
        "resume",
        "end",
        "end",

        # ref on the first fb edge that leaves room for cp_en, cp_en half a cycle before
        f"meas tran last_edge when v(fb)={half} rise=last from={STARTED:g}",
        f"let interval = {interval:.9g}",
        f"let ahead = ceil((now + period / 2 + {ENABLE_EDGE:g} - last_edge) / interval)",
        "let first = last_edge + ahead * interval",
        f"let delay = first - {REF_EDGE / 2:g}",
        "alter " + ref,
        f"let enable = first - period / 2 - {ENABLE_EDGE / 2:g}",
        f"alter @vcpen[pulse] = [ 0 {vdd:g} $&enable {ENABLE_EDGE:g} {ENABLE_EDGE:g} 1 2 ]",
        'echo "locked_first_edge = $&first"',

        # phase step while ref is low
        f"let pause = first + {LOCK_CYCLES - 0.25:g} * period",
        "delete all",
        "stop when time > $&pause",
        "resume",
        f"let delay = delay + {PHASE_STEP:g}",
        "alter " + ref,

        f"let finish = first + {total - 0.5:g} * period",
        "delete all",
        "stop when time > $&finish",
        "resume",
        "wrdata step.txt v(ref) v(fb) v(ph0) v(vctrl) i(vsupply)",
    ]


def locked_step_deck(corner, run_dir, fit, vlock):
    """The whole macro from the ring fit's snapshot at vlock, with the bias at its point there."""
    vdd = corner.vdd
    try:
        state = snapshot_state(Path(fit["snapshot"]).read_text())
    except OSError as error:
        raise SimulationError(f"no snapshot from the ring fit: {error}") from error
    body = macro_lines(fit, vlock, vdd, idle_pulse(vdd, REF_EDGE), idle_pulse(vdd, ENABLE_EDGE), state)
    pause = first_pause(fit["fb"][-1], DIVIDER_RUN, fit["fb_period"])
    if pause <= FILTER_HOLD:
        raise SimulationError(f"the step run's pause at {pause * 1e9:.2f} ns comes inside the filter's hold")
    return deck("whole macro locked step", corner, run_dir, body + STEP_SOLVER,
                locked_step_controls(vdd, pause, fit["fb_period"]), levels=levels_present(LEVELS))


def step(corner, run_dir):
    fit = fit_ring(corner, run_dir, at_lock=True)
    vdd = corner.vdd
    vlock = fit["long_vctrl"]
    found = measures(run_deck(locked_step_deck(corner, run_dir, fit, vlock), run_dir, "step"))
    if "locked_first_edge" not in found:
        raise SimulationError("the step run printed no first locked edge")
    figures, before, after = step_figures(Path(run_dir) / "step.txt", vdd, found["locked_first_edge"])

    # the model's response to the same step from the same state
    modelled = model_step(corner, run_dir, fit, vlock, float(np.mean(before)))
    figures.update({"model_error_pct": model.response_error_pct(modelled, after, PHASE_STEP),
                    **choice_figures(fit), "lock_vctrl_mv": 1e3 * vlock,
                    "lock_frequency_error_pct": fit["fit_error_pct"]})
    return figures


def model_step(corner, run_dir, fit, vlock, offset):
    """fb minus ref of the behavioural loop at each ref edge after the step.

    The model holds the transistor run's band, trim and vctrl, its ring fitted to the same
    fit runs, and starts with fb `offset` from ref. Its pump and PFD come from their own
    transistor runs here.
    """
    import model as model_bench

    vdd = corner.vdd
    blocks = model_bench.pump_currents(corner, run_dir, vlock)
    blocks["pfd_delay"], blocks["pfd_width"] = model_bench.pfd_timing(corner, run_dir, vlock)
    ring, model_line = ring_model(corner, fit)
    first = MODEL_FIRST_REF
    edges = locked_ref_edges(first)
    f_lock = float(ring.frequency(fit["band"], vlock))
    cycles = DIVIDE * (-offset / T_REF) + f_lock * fit["delay"] - f_lock * first
    cycles = float(np.mod(cycles, DIVIDE))

    body = supply(vdd) + band_lines(fit["band"], vdd) + ndiv_lines(vdd) + trim_lines(fit["trim"], vdd)
    body += [f"vref ref 0 {clock_pwl(edges, vdd, edge_time=MODEL_REF_EDGE)}",
             f"vcpen cp_en_a 0 {pwl([(0, 0), (first - T_REF / 2, 0), (first - T_REF / 2 + ENABLE_EDGE, vdd)])}"]
    body += [f"vtrim{k} t{k}_a t{k} 0" for k in range(5)]
    body += model_bench.bridge_models(vdd)
    body += ["nring vdd 0 vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 fb slip b0 b1 b2 b3 ndiv0 ndiv1 ringmodel",
             model_line]
    body += model_bench.pfd_pump_lines(vdd, blocks) + ["xlf vctrl 0 loop_filter"]
    body += [f".ic v(phase)={cycles:.9g} v(vctrl)={vlock:.6g} v(xlf.zero)={vlock:.6g}"]
    stop = edges[-1] + T_REF / 2
    controls = [f"tran 1p {stop:.6g} 0 {STEP_STEP:.3g} uic", "wrdata model_step.txt v(phase) v(vctrl)"]
    text = deck("model step", corner, run_dir, body, controls, cells=["loop_filter"],
                osdi=compile_model(run_dir))
    run_deck(text, run_dir, "model_step")
    time, values = distinct_times(*read_wrdata(Path(run_dir) / "model_step.txt", 2))
    after = edges[LOCK_CYCLES:]
    phase = np.interp(after, time, values[:, 0])
    frequency = ring.frequency(fit["band"], np.interp(after, time, values[:, 1]))
    return model.edge_offsets(phase, frequency, fit["delay"], np.full(after.size, DIVIDE), T_REF)


def step_figures(path, vdd, first):
    """Figures of the stepped whole-macro run, from its first locked reference edge.

    Also returns the fb-minus-ref offsets of the LOCK_CYCLES cycles before the step and of
    the STEP_CYCLES after it. The spur and the power come from the SPUR_CYCLES whole
    reference periods that end half a period before the step.
    """
    total = LOCK_CYCLES + STEP_CYCLES
    enable = first - T_REF / 2
    stop = first + (total - 0.5) * T_REF
    time, values = distinct_times(*read_wrdata(path, 5))
    ref = measure.crossings(time, values[:, 0], vdd / 2)
    fb = measure.crossings(time, values[:, 1], vdd / 2)
    offsets = measure.phase_offsets(ref, fb)
    near = kept_fb_edges(ref, fb)
    step_at = first + (LOCK_CYCLES - 0.5) * T_REF
    before = offsets[(near > first - T_REF / 2) & (near < step_at)]
    response = offsets[(near > step_at) & (near < stop)]
    if before.size != LOCK_CYCLES or response.size != STEP_CYCLES:
        raise SimulationError(f"expected {LOCK_CYCLES} fb edges in lock and {STEP_CYCLES} after the step, "
                              f"found {before.size} and {response.size}")

    # lock window, whole reference periods of ph0 from its first rise in it, and one
    # rise more, since the spur counts the periods between its first and last rise
    ph0 = measure.crossings(time, values[:, 2], vdd / 2)
    ph0 = ph0[ph0 >= step_at - SPUR_CYCLES * T_REF]
    if ph0.size == 0:
        raise SimulationError("no ph0 edge in the lock window")
    lock_end = ph0[0] + SPUR_CYCLES * T_REF
    ph0 = ph0[ph0 < lock_end + 1.5 / F_TARGET]
    window = (time >= ph0[0]) & (time <= lock_end)
    power = -vdd * _time_average(time[window], values[window, 4])

    figures = {"count_error": count_error(ref, fb, enable, stop),
               "correction_pct": correction_pct(before, response[-1:], PHASE_STEP),
               "spur_dbc": measure.reference_spur_dbc(ph0, F_TARGET, F_REF),
               "power_mw": 1e3 * power,
               "static_phase_error_ps": 1e12 * float(np.mean(before)),
               "first_offset_ps": 1e12 * float(before[0])}
    return figures, before, response


def kept_fb_edges(ref, fb):
    """fb edges that phase_offsets keeps, in its order."""
    half = measure.mean_period(ref) / 2
    right = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    left = right - 1
    nearest = np.where(fb - ref[left] <= ref[right] - fb, ref[left], ref[right])
    return fb[np.abs(fb - nearest) < half]


def _time_average(time, values):
    if time.size < 2:
        raise SimulationError("no samples in the averaging window")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["settle", "step"])
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--plot")
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, f"loop/{args.bench}", args.run_dir)
    if args.bench == "settle":
        return print_figures("settle", corner, lambda: settle(corner, run_dir, args.plot))
    return print_figures("step", corner, lambda: step(corner, run_dir))


if __name__ == "__main__":
    sys.exit(main())
