#!/usr/bin/env python3
"""Closed-loop benches: settle and step."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure, model  # noqa: E402
from datring.calibration import reachable_bands  # noqa: E402
from datring.spice import (CORNERS, SimulationError, bench_corner, level, measures,  # noqa: E402
                           print_figures, progress, read_wrdata, run_deck)
from datring.tables import INDEX_STRIDE, TableError, read_trim_table  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
DIVIDE = 16
NDIV = (0, 1)
NDIV_CODE = NDIV[0] + 2 * NDIV[1]
F_TARGET = DIVIDE * F_REF
TRIM_MID = 16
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
WINDOW_EDGE = 0.2
TABLE_POINTS = 4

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

# ring fits. A run starts the ring from a running snapshot (ring_kick), but its bias and
# vi_stage start from the operating point of the stopped ring. At ff_cold and 0.4 V the
# period still grew 0.08% from the one ending 0.7 ns after the start to the next, so a short
# run lets RING_START pass, then holds three periods at the slowest frequency expected, and
# its last two must agree.
RING_START = 0.6e-9
FIT_PERIODS = 3.25
SETTLED = 5e-4
DIVIDER_START = 1.0e-9
FIT_STEP = 2e-12

# The long run ends after the fb fall that follows the first rise past DIVIDER_START, at
# about 4.0 ns at tt, since at N = 16 div678 gives a square wave whose half period checks
# the ratio. The fb rise before 1 ns comes from the divider's starting state.
DIVIDER_RUN = 4.6e-9

# The band search runs on the ring's physics. The starving current is the number of
# conducting units times the unit current, so three bands at preset give f for every band.
ALWAYS_ON = 13
KNOT_BANDS = (0, 8, 15)
BAND_FIT_LIMIT = 1.0

# Where a count can land on two bands, the benches run the one whose lock point lies nearer
# the window's edge. Band TUNING_BAND run at both window edges gives the relative tuning
# curve, which each band's frequency at preset scales to its lock point estimate.
TUNING_BAND = 8
TUNING_GRID = 1001

# Lowest frequencies expected at preset, below ss_hot's band 0 and band 15, and the lowest
# table point as a share of the band's frequency at preset. They only set run lengths. The
# wide fine range puts the window's bottom near 0.75 of the preset frequency, and at 0.85 the
# characterisation's band 15 run at 0.2 V at fast and hot held too few periods.
SLOW_BAND_0 = 1.8e9
SLOW_BAND_15 = 4.4e9
TABLE_SLOW = 0.7

# The step bench finds the lock voltage by one secant step from preset, whose second point
# comes from a first guess of the relative tuning slope, about the ring's at tt and ss_hot
# (1.44 /V at band 8 and mid-window at tt since the fine range was widened, 0.33 before).
# The lock run must then land within LOCK_FIT_LIMIT percent of the target.
SLOPE_GUESS = 1.3
SECANT_MIN = 0.03
LOCK_FIT_LIMIT = 0.2
SNAPSHOT = "lock_snapshot.ic"

# the model's step run, its ref edges fast since its PFD samples them as logic
MODEL_FIRST_REF = 2e-9
MODEL_REF_EDGE = 2e-12

LEVELS = ("vco", "divider", "lane_load", "tap_load", "datring")
CELLS = ["cgm_bias", "vi_stage", "ring_stage", "phase_buffer", "tap_buffer", "tspc_div2",
                "div678", "pfd", "charge_pump", "cp_buffer", "loop_filter"]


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


def distinct_times(time, values):
    """Drop samples that repeat an earlier time, as ngspice writes at some breakpoints."""
    time = measure.series("time", time, 2)
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError("time runs backwards")
    keep = np.concatenate([[True], step > 0])
    return time[keep], np.asarray(values)[keep]


def settled_frequency(edges, tolerance=SETTLED):
    """Frequency over the last two periods of a run, which must agree within tolerance."""
    edges = measure.increasing("ring edges", edges, 3)
    last, before = edges[-1] - edges[-2], edges[-2] - edges[-3]
    if abs(last - before) > tolerance * last:
        raise ValueError(f"the ring has not settled: its last periods are {before * 1e12:.3f} "
                         f"and {last * 1e12:.3f} ps")
    return float(2 / (edges[-1] - edges[-3]))


def band_curve(knots, bands=16):
    """f of every band at one vctrl from a few measured bands.

    The frequency follows the starving current, ALWAYS_ON units plus the band code, as a
    near power law, so log f is a quadratic in log units through the knots.
    """
    codes = sorted(knots)
    if len(codes) < 3 or codes[0] < 0 or codes[-1] >= bands:
        raise ValueError(f"need three bands of 0 to {bands - 1} as knots, got {codes}")
    frequency = measure.increasing("knot frequencies", [knots[code] for code in codes], 3)
    coefficients = np.polyfit(np.log(ALWAYS_ON + np.array(codes, dtype=float)), np.log(frequency), 2)
    curve = np.exp(np.polyval(coefficients, np.log(ALWAYS_ON + np.arange(bands, dtype=float))))
    if np.any(np.diff(curve) <= 0):
        raise ValueError("the band curve does not rise with the code")
    return {band: float(value) for band, value in enumerate(curve)}


def tuning_curve(points):
    """log(f/f_preset) of one band as a quadratic in vctrl through three (vctrl, f) points.

    The points are the window's low edge, preset and the high edge, in any order. The
    curve must rise across the span of the points.
    """
    if len(points) != 3:
        raise ValueError(f"need three tuning points, got {len(points)}")
    vctrl, frequency = (np.array(column, dtype=float) for column in zip(*sorted(points)))
    if not np.all(np.isfinite(vctrl)) or np.any(np.diff(vctrl) <= 0):
        raise ValueError("tuning points need three distinct control voltages")
    frequency = measure.series("tuning frequencies", frequency, 3)
    if np.any(frequency <= 0):
        raise ValueError("tuning frequencies must be positive")
    coefficients = np.polyfit(vctrl, np.log(frequency / frequency[1]), 2)
    slope = np.polyder(coefficients)
    if np.polyval(slope, vctrl[0]) <= 0 or np.polyval(slope, vctrl[-1]) <= 0:
        raise ValueError("the tuning curve does not rise across the window")
    return coefficients, float(vctrl[0]), float(vctrl[-1])


def lock_estimate(tuning, f_preset, target):
    """Control voltage where a band whose frequency at preset is f_preset meets the target.

    The band tunes by the ratio of the tuning curve. Outside the curve's span the line
    from its end slope continues it, so a band that can't lock gets a voltage outside.
    """
    coefficients, low, high = tuning
    for name, value in (("f_preset", f_preset), ("target", target)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    wanted = np.log(target / f_preset)
    grid = np.linspace(low, high, TUNING_GRID)
    curve = np.polyval(coefficients, grid)
    slope = np.polyder(coefficients)
    if wanted < curve[0]:
        return float(low + (wanted - curve[0]) / np.polyval(slope, low))
    if wanted > curve[-1]:
        return float(high + (wanted - curve[-1]) / np.polyval(slope, high))
    return float(np.interp(wanted, curve, grid))


def edge_band(estimates, low, high):
    """Band whose estimated lock voltage lies nearest the window's edge, the lower on a tie.

    A voltage outside the window counts as nearer than any inside it.
    """
    if not estimates:
        raise ValueError("no band to choose from")
    margin = {band: min(vctrl - low, high - vctrl) for band, vctrl in estimates.items()}
    if not all(np.isfinite(value) for value in margin.values()):
        raise ValueError("a lock estimate is not a number")
    return min(sorted(margin), key=lambda band: margin[band])


def choice_figures(fit):
    """The bands a count can reach, the band run, its trim and its estimated lock voltage."""
    return {"reachable_low": min(fit["reachable"]), "reachable_high": max(fit["reachable"]),
            "reachable_count": len(fit["reachable"]), "band": fit["band"], "trim": fit["trim"],
            "lock_estimate_mv": 1e3 * fit["lock_estimate"]}


def fit_run_length(frequency):
    """Length of a short ring run that holds FIT_PERIODS periods at the given frequency."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency} is not a positive number")
    return RING_START + FIT_PERIODS / frequency


def slow_guess(band):
    return SLOW_BAND_0 + (SLOW_BAND_15 - SLOW_BAND_0) * band / 15


def secant_start(preset, f_preset, target, low, high):
    """Second control voltage of the secant to the target, from the slope guess."""
    step = (target / f_preset - 1) / SLOPE_GUESS
    step = np.copysign(max(abs(step), SECANT_MIN), step)
    return float(np.clip(preset + step, low, high))


def secant_vctrl(v1, f1, v2, f2, target, low, high):
    """Control voltage where the line through two points of f(vctrl) meets the target."""
    values = np.array([v1, f1, v2, f2, target], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a secant point is not a number")
    if v2 == v1 or (f2 - f1) / (v2 - v1) <= 0:
        raise ValueError(f"f does not rise from {v1:.3f} V to {v2:.3f} V")
    vctrl = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    if not low <= vctrl <= high:
        raise ValueError(f"the target lies at {vctrl:.3f} V, outside the window")
    return float(vctrl)


def divider_delay(ring_edges, fb_edges):
    """Mean time from the last ring rising edge before each fb rising edge to that edge."""
    ring_edges = measure.increasing("ring edges", ring_edges, 2)
    fb_edges = measure.increasing("fb edges", fb_edges, 1)
    fb_edges = fb_edges[fb_edges > ring_edges[0]]
    if fb_edges.size == 0:
        raise ValueError("no fb edge after the first ring edge")
    before = ring_edges[np.searchsorted(ring_edges, fb_edges) - 1]
    return float(np.mean(fb_edges - before))


# deck pieces

# The operating points of the ring fits pass through singular gmin steps on the internal
# nodes of unpowered divider devices before they converge, and ngspice warns at each. An
# operating point that does not converge still prints an error, which fails the run.
TOLERATED = ("Warning: singular matrix:",)


def supply(vdd):
    return [f"vsupply vdd 0 {vdd:g}"]


def control(name, node, value):
    """A control pin straight from its source, a level or a PWL with its own edges.

    Controls through a driver resistor made runs stop with "timestep too small" on that
    pin (pd at ff_cold and at tt, preset at ff_cold), likely because the resistor and the
    pin's gate load form a picosecond pole that the trapezoidal rule leaves ringing.
    """
    return [f"v{name} {node} 0 {value}"]


def level_value(bit, vdd):
    return f"{vdd if bit else 0:g}"


def band_levels(band, vdd):
    """Level of each band pin and its complement, by pin name."""
    levels = []
    for k in range(4):
        bit = (band >> k) & 1
        levels += [(f"b{k}", level_value(bit, vdd)), (f"bb{k}", level_value(1 - bit, vdd))]
    return levels


def band_lines(band, vdd):
    return [line for pin, value in band_levels(band, vdd) for line in control(pin, pin, value)]


def trim_lines(code, vdd):
    lines = []
    for k in range(5):
        lines += control(f"t{k}", f"t{k}", level_value((code >> k) & 1, vdd))
    return lines


def ndiv_lines(vdd):
    return control("ndiv0", "ndiv0", level_value(NDIV[0], vdd)) + control("ndiv1", "ndiv1", level_value(NDIV[1], vdd))


def pwl(points):
    # Times keep 9 digits, since 6 would round a reference edge at 40 ns to 0.1 ps.
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def clock_pwl(edges, vdd, period=T_REF, edge_time=20e-12):
    """Rising edges at the given times, each followed by a fall half a period later."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise - edge_time / 2, 0.0), (rise + edge_time / 2, vdd),
                   (fall - edge_time / 2, vdd), (fall + edge_time / 2, 0.0)]
    return pwl(points)


def ring_kick(prefix, vdd):
    """Snapshot of a running ring as .ic, so the ring starts at once and not from its metastable point."""
    high = (0, 1, 2, 7)
    return ".ic " + " ".join(f"v({prefix}p{k})={vdd if k in high else 0:g}" for k in range(8))


def clock_path():
    """Ring, phase buffers with their lane loads, tap buffers, divider and bias, as the vco bench has them.

    The divider and the tap loads run from vdiv, which ramps up from zero, because their
    dynamic nodes leave the operating point open.
    """
    lines = ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xvco vdd 0 pd vctrl iref b0 b1 b2 b3 bb0 bb1 bb2 bb3 p0 p1 p2 p3 p4 p5 p6 p7 vco"]
    for k in range(8):
        lines += [f"xph{k} vdd 0 pd p{k} ph{k} phase_buffer", f"xlane{k} ph{k} 0 lane_load"]
    lines += ["xtap0 vdd 0 p0 tap0 tap_buffer", "xdiv vdiv 0 tap0 ndiv0 ndiv1 fb slip divider",
              "cfb fb 0 {1f*cap_scale}", "cslip slip 0 {1f*cap_scale}"]
    for k in range(1, 8):
        lines += [f"xtap{k} vdd 0 p{k} tap{k} tap_buffer", f"xdummy{k} vdiv 0 tap{k} tap_load"]
    return lines


def deck(title, corner, run_dir, body, control_lines, cells=CELLS, levels=(), osdi=None):
    lines = [f"* {title}"] + corner.header_lines() + corner.netlist_lines(cells, run_dir)
    lines += [f".include {level(name)}" for name in levels]

    # The default chgtol of 1e-14 C is above a wire load's charge, and the ring fits at
    # ff_cold stopped with "timestep too small" just after the divider supply came up.
    lines += [".option chgtol=1e-16"]
    lines += body
    lines += [".control"]
    if osdi:
        lines += [f"pre_osdi {osdi}"]
    lines += control_lines + ["echo datring_run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def levels_present(names):
    missing = [name for name in names if not level(name).exists()]
    if missing:
        raise SimulationError("missing SPICE levels: " + ", ".join(str(level(name)) for name in missing))
    return names


# block fits

def preset_voltage(corner, run_dir):
    """vctrl that the pump's preset switch sets, with the filter, cp_buffer and bias."""
    vdd = corner.vdd
    body = supply(vdd) + control("pd", "pd", 0) + control("cpen", "cp_en", 0)
    body += control("preset", "preset", f"{vdd:g}") + trim_lines(TRIM_MID, vdd)
    body += control("up", "up", 0) + control("upb", "upb", f"{vdd:g}")
    body += control("dn", "dn", 0) + control("dnb", "dnb", f"{vdd:g}")
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             "xlf vctrl 0 loop_filter"]
    text = deck("preset voltage", corner, run_dir, body,
                ["op", "let preset_mv = 1000*v(vctrl)", "print preset_mv"])
    found = measures(run_deck(text, run_dir, "preset", tolerate=TOLERATED))
    return found["preset_mv"] / 1000


def ring_runs(corner, run_dir, name, points, snapshot=None, temp=None):
    """Transistor ring, buffers and divider, one transient per (band, vctrl, stop).

    Each transient starts from the operating point with the ring kicked, and gives the
    ring's frequency, its rising edges and fb's rising and falling edges. With a snapshot
    file name, the node voltages at the end of the last transient are written there as
    .ic lines. With temp, a .temp line after the corner's header overrides its temperature,
    since ngspice keeps the last one.
    """
    vdd = corner.vdd
    body = [f".temp {temp:g}"] if temp is not None else []
    body += supply(vdd) + control("pd", "pd", 0) + band_lines(points[0][0], vdd) + ndiv_lines(vdd)
    body += ["vvctrl vctrl_drive 0 dc 0", "rvctrl vctrl_drive vctrl 1k"]
    body += [f"vdiv vdiv 0 pwl(0 0 200p {vdd:g})"]
    body += clock_path() + [ring_kick("", vdd)]
    controls = []
    for k, (band, vctrl, stop) in enumerate(points):
        controls += [f"alter v{pin} dc={value}" for pin, value in band_levels(band, vdd)]
        controls += [f"alter vvctrl dc={vctrl:.6g}", f"tran {FIT_STEP:.3g} {stop:.6g} 0 {FIT_STEP:.3g}",
                     f"wrdata {name}_{k}.txt v(p0) v(fb)"]
        if snapshot and k == len(points) - 1:
            controls += [f"wrnodev {snapshot}"]
        controls += ["destroy all"]
    text = deck(f"ring fit {name}", corner, run_dir, body, controls, levels=levels_present(LEVELS[:-1]))
    run_deck(text, run_dir, name, tolerate=TOLERATED)
    results = []
    for k, (band, vctrl, _) in enumerate(points):
        time, values = distinct_times(*read_wrdata(Path(run_dir) / f"{name}_{k}.txt", 2))
        ring = measure.crossings(time, values[:, 0], vdd / 2)
        ring = ring[ring > RING_START]
        try:
            frequency = settled_frequency(ring)
        except ValueError as error:
            raise SimulationError(f"{name} point {k}, band {band} at {vctrl:.3f} V: {error}") from error
        fb = []
        for edge in ("rise", "fall"):
            try:
                fb.append(measure.crossings(time, values[:, 1], vdd / 2, edge))
            except ValueError:
                fb.append(np.array([]))
        results.append((frequency, ring, *fb))
    return results


def band_fit(corner, run_dir):
    """Preset voltage, the controller's trim table, the band curve and the tuning curve.

    The first part of every ring fit. Bands KNOT_BANDS at the preset voltage give the band
    curve, and band TUNING_BAND at both window edges gives the tuning curve.
    """
    progress(f"preset voltage at {corner.name}: pump, dummy buffer, bias and filter")
    preset = preset_voltage(corner, run_dir)
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    if not low < preset < high:
        raise SimulationError(f"preset vctrl {preset:.3f} V lies outside the control window")
    try:
        trims = read_trim_table()
    except TableError as error:
        raise SimulationError(str(error)) from error

    progress(f"ring fit: bands {', '.join(map(str, KNOT_BANDS))} at the preset {preset * 1e3:.1f} mV, "
             f"band {TUNING_BAND} at {low * 1e3:.0f} and {high * 1e3:.0f} mV")
    edge_length = fit_run_length(TABLE_SLOW * slow_guess(TUNING_BAND))
    knots = ring_runs(corner, run_dir, "knots",
                      [(band, preset, fit_run_length(slow_guess(band))) for band in KNOT_BANDS] +
                      [(TUNING_BAND, low, edge_length), (TUNING_BAND, high, edge_length)])
    edges = {low: knots[-2], high: knots[-1]}
    try:
        curve = band_curve({band: run[0] for band, run in zip(KNOT_BANDS, knots)})
        tuning = tuning_curve([(low, edges[low][0]), (preset, curve[TUNING_BAND]), (high, edges[high][0])])
    except ValueError as error:
        raise SimulationError(f"band choice: {error}") from error
    return {"preset": preset, "low": low, "high": high, "trims": trims, "curve": curve, "tuning": tuning,
            "edges": edges}


def controller_pick(fit, ratio):
    """Reachable bands at the ratio, each one's lock estimate, and the band run.

    Raises ValueError where no band can be chosen.
    """
    reachable = reachable_bands([fit["curve"][code] for code in range(16)], ratio, F_REF)
    estimates = {code: lock_estimate(fit["tuning"], fit["curve"][code], ratio * F_REF) for code in reachable}
    return reachable, estimates, edge_band(estimates, fit["low"], fit["high"])


def fit_ring(corner, run_dir, at_lock=False, divider=True):
    """Preset voltage, the controller's band and trim, the f(vctrl) table and the divider delay.

    The band curve at preset gives every band that the controller's counts can reach at
    N = 16, and band TUNING_BAND run at both window edges gives each its lock point
    estimate. The fit runs the reachable band whose estimate lies nearer the window's edge,
    with the trim the controller's table gives it. The long run, which checks the divider,
    runs at the preset voltage after the table, or with at_lock at the voltage that one
    secant step from preset gives for the target. There it also leaves a snapshot of the
    ring, buffers, divider and bias for the whole-macro run, and the table holds only the
    secant's points. With divider False the lock run is a short ring run that gives the
    snapshot and the lock check only, and the divider's figures are None.
    """
    bands = band_fit(corner, run_dir)
    preset, low, high, curve, edges = (bands[key] for key in ("preset", "low", "high", "curve", "edges"))
    try:
        reachable, estimates, band = controller_pick(bands, DIVIDE)
    except ValueError as error:
        raise SimulationError(f"band choice: {error}") from error
    trim = bands["trims"][NDIV_CODE * INDEX_STRIDE + band]
    progress("band choice: reachable " + ", ".join(f"{code} (lock near {1e3 * estimates[code]:.0f} mV)"
                                                    for code in reachable) + f", band {band} run with trim {trim}")

    length = fit_run_length(TABLE_SLOW * curve[band])
    snapshot = None
    progress(f"ring fit: band {band}, " + ("secant step and lock run" if at_lock else
                                            f"{TABLE_POINTS} points over the window and the divider run"))
    if at_lock:
        # one secant step from preset, then the long run at the lock voltage
        second = secant_start(preset, curve[band], F_TARGET, low, high)
        runs = ring_runs(corner, run_dir, "secant", [(band, second, length)])
        try:
            long_vctrl = secant_vctrl(preset, curve[band], second, runs[0][0], F_TARGET, low, high)
        except ValueError as error:
            raise SimulationError(f"lock voltage: {error}") from error
        snapshot = Path(run_dir) / SNAPSHOT
        lock_length = DIVIDER_RUN if divider else fit_run_length(F_TARGET)
        runs += ring_runs(corner, run_dir, "lock", [(band, long_vctrl, lock_length)], SNAPSHOT)
        table = [(preset, curve[band]), (second, runs[0][0]), (long_vctrl, runs[1][0])]
        fit_error = 100 * (runs[1][0] / F_TARGET - 1)
        if abs(fit_error) > LOCK_FIT_LIMIT:
            raise SimulationError(f"the lock run misses {F_TARGET:.4g} Hz by {fit_error:.3f}%")
    else:
        # table over the window, then the long run at preset. The tuning band's edge runs
        # serve as its table's end points.
        long_vctrl = preset
        grid = [low, *np.linspace(low, high, TABLE_POINTS)[1:-1], high]
        reused = edges if band == TUNING_BAND else {}
        points = [(band, vctrl, length) for vctrl in grid if vctrl not in reused]
        runs = ring_runs(corner, run_dir, "table", points + [(band, preset, DIVIDER_RUN)])
        table = [(vctrl, run[0]) for (_, vctrl, _), run in zip(points, runs)] + \
            [(vctrl, run[0]) for vctrl, run in reused.items()] + [(preset, runs[-1][0])]
        fit_error = 100 * (curve[band] / runs[-1][0] - 1)
        if abs(fit_error) > BAND_FIT_LIMIT:
            raise SimulationError(f"the band curve misses band {band} at preset by {fit_error:.2f}%")
    table.sort()
    table_v = np.array([v for v, _ in table])
    table_f = np.array([f for _, f in table])

    fit = {"preset": preset, "band": band, "trim": trim, "reachable": reachable,
           "lock_estimate": estimates[band], "vctrl": table_v, "f": table_f, "curve": curve,
           "delay": None, "fit_error_pct": fit_error, "long_vctrl": long_vctrl, "fb": None,
           "fb_period": None, "snapshot": snapshot}
    if not divider:
        return fit

    # divider, from its first rise after the start and the fall after it
    f_ring, ring, fb, fb_fall = runs[-1]
    fb = fb[fb > DIVIDER_START]
    fall = fb_fall[fb_fall > fb[0]] if fb.size else fb_fall[:0]
    if fall.size == 0:
        raise SimulationError(f"the divider gave no fb rise and fall after {DIVIDER_START * 1e9:g} ns at {long_vctrl:.3f} V")
    f_fb = 1 / (2 * (fall[0] - fb[0]))
    if measure.divider_error_pct(f_ring, f_fb, DIVIDE) > 1:
        raise SimulationError(f"the divider does not divide by {DIVIDE}: ring {f_ring:.4g} Hz, fb {f_fb:.4g} Hz")
    fit.update({"delay": divider_delay(ring, fb), "fb": fb, "fb_period": DIVIDE / f_ring})
    return fit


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


def compile_model(run_dir):
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    osdi = Path(run_dir).resolve() / "ring_osc.osdi"
    try:
        subprocess.run(["openvaf", "--target_cpu", "generic", str(ROOT / "model" / "ring_osc.va"), "-o", str(osdi)],
                       check=True, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"openvaf did not run: {error}") from error
    except subprocess.CalledProcessError as error:
        raise SimulationError(f"openvaf failed: {error.stdout}{error.stderr}") from error
    return osdi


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
    body += state + [f".ic v(vctrl)={vlock:.6g} v(xmacro.xlf.zero)={vlock:.6g} v(xmacro.vdum)={vlock:.6g}"]
    return body


# sources and drives of the ring fit, which the macro has as its own sources
SNAPSHOT_SKIPPED = {"vdd", "pd", "vdiv", "vctrl", "vctrl_drive", "ndiv0", "ndiv1"} | \
    {f"b{k}" for k in range(4)} | {f"bb{k}" for k in range(4)}
# ring fit nodes that are macro ports, with the same names outside it
SNAPSHOT_PORTS = {"fb", "slip"} | {f"ph{k}" for k in range(8)}
# ring fit nodes and instances that lie inside the macro
SNAPSHOT_INSIDE = {"iref", "nbias", "pbias", "xbias", "xvco", "xdiv"} | {f"p{k}" for k in range(8)} | \
    {f"tap{k}" for k in range(8)} | {f"xph{k}" for k in range(8)} | {f"xtap{k}" for k in range(8)} | \
    {f"xdummy{k}" for k in range(1, 8)}
# ring fit instances outside the macro in both decks
SNAPSHOT_OUTSIDE = {f"xlane{k}" for k in range(8)}


def snapshot_values(text):
    """Node and voltage of every .ic line of a wrnodev snapshot, failing on any other line."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", line)
        if not match:
            raise SimulationError(f"snapshot line not understood: {line}")
        node = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"snapshot value of {node} is not a number") from error
        if not np.isfinite(value):
            raise SimulationError(f"snapshot value of {node} is {value}")
        values.append((node, value))
    return values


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
