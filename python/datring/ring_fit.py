"""Ring fits and deck pieces shared by the loop, model, noise and mismatch benches."""
import re
import subprocess
from pathlib import Path

import numpy as np

from datring import measure
from datring.calibration import reachable_bands
from datring.spice import ROOT, SimulationError, level, measures, progress, read_wrdata, run_deck
from datring.tables import INDEX_STRIDE, TableError, read_trim_table

F_REF = 250e6
T_REF = 1 / F_REF
DIVIDE = 16
NDIV = (0, 1)
NDIV_CODE = NDIV[0] + 2 * NDIV[1]
F_TARGET = DIVIDE * F_REF
TRIM_MID = 16
WINDOW_EDGE = 0.2
TABLE_POINTS = 4

# ring fits. A run starts the ring from a running snapshot (ring_kick), but its bias and
# vi_stage start from the operating point of the stopped ring. At tt and ff_cold the first
# period after the start was up to 0.3% short at band 15, the one after it 0.04%, and every
# period ending after 0.4 ns agreed with the last within 0.02%. So a short run lets
# RING_START pass, then holds HELD_PERIODS periods at the slowest frequency expected, and
# every period of the eight phases p0 to p7 in that time counts. The earlier and the later
# half of those periods must agree. With the ring stage at 1.5 times its first current the
# start lasted longer: at 0.3 ns band 15 at preset at ss_hot still moved 0.06% between the
# halves, so the wait is 0.45 ns.
RING_START = 0.45e-9
HELD_PERIODS = 2.0
MIN_PERIODS = 8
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

# Once the band curve and band TUNING_BAND's tuning are known, a run on the picked band lasts
# for the frequency they give at its vctrl, less TABLE_MARGIN. At tt they met band 9's table
# within 0.4%.
TABLE_MARGIN = 0.9

# The step bench finds the lock voltage by one secant step from preset, whose second point
# comes from a first guess of the relative tuning slope, about the ring's at tt and ss_hot
# (1.44 /V at band 8 and mid-window at tt since the fine range was widened, 0.33 before).
# The lock run must then land within LOCK_FIT_LIMIT percent of the target.
SLOPE_GUESS = 1.3
SECANT_MIN = 0.03
LOCK_FIT_LIMIT = 0.2
SNAPSHOT = "lock_snapshot.ic"

LEVELS = ("vco", "divider", "lane_load", "tap_load", "datring")
CELLS = ["cgm_bias", "vi_stage", "ring_stage", "phase_buffer", "tap_buffer", "tspc_div2",
                "div678", "pfd", "charge_pump", "cp_buffer", "loop_filter"]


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


def held_frequency(phase_edges, start, stop, tolerance=SETTLED):
    """Frequency from every period of every phase that lies within start to stop.

    phase_edges holds the rising edges of each phase. The periods sorted by their end
    form an earlier and a later half, whose means must agree within tolerance.
    """
    if not stop > start:
        raise ValueError(f"the window {start:g} to {stop:g} s is empty")
    periods = []
    for edges in phase_edges:
        edges = measure.series("phase edges", edges)
        edges = edges[(edges >= start) & (edges <= stop)]
        if np.any(np.diff(edges) <= 0):
            raise ValueError("phase edges must rise")
        periods += list(zip(edges[1:], np.diff(edges)))
    if len(periods) < MIN_PERIODS:
        raise ValueError(f"{len(periods)} ring periods from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         f"fewer than {MIN_PERIODS}")
    values = np.array([period for _, period in sorted(periods)])
    half = values.size // 2
    early, late = float(np.mean(values[:half])), float(np.mean(values[-half:]))
    if abs(late - early) > tolerance * late:
        raise ValueError(f"the ring has not settled: its mean period moves from {early * 1e12:.3f} "
                         f"to {late * 1e12:.3f} ps")
    return float(1 / np.mean(values))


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
    """Length of a ring run's point that holds HELD_PERIODS periods at the given frequency."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency} is not a positive number")
    return RING_START + HELD_PERIODS / frequency


def estimate_run_length(bands, band, vctrl):
    """Length of a short run of band at vctrl, from the band curve and the tuning curve of a band_fit."""
    coefficients, low, high = bands["tuning"]
    if not low <= vctrl <= high:
        raise ValueError(f"{vctrl:.3f} V lies outside the tuning curve's {low:.3f} to {high:.3f} V")
    return fit_run_length(TABLE_MARGIN * bands["curve"][band] * float(np.exp(np.polyval(coefficients, vctrl))))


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


def clock_path(divider=True, ring_supply="vdd"):
    """Ring, phase buffers with their lane loads, tap buffers, divider and bias, as the vco bench has them.

    The divider and the tap loads run from vdiv, which ramps up from zero, because their
    dynamic nodes leave the operating point open. With divider False a tap_load stands in
    for the divider on tap0 as on the other taps, for runs whose fb nobody reads. The ring
    with its vi_stage runs from ring_supply, a node of its own where a run measures its power.
    """
    lines = ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             f"xvco {ring_supply} 0 pd vctrl iref preset b0 b1 b2 b3 bb0 bb1 bb2 bb3 p0 p1 p2 p3 p4 p5 p6 p7 vco"]
    for k in range(8):
        lines += [f"xph{k} vdd 0 pd p{k} ph{k} phase_buffer", f"xlane{k} ph{k} 0 lane_load"]
    lines += ["xtap0 vdd 0 p0 tap0 tap_buffer"]
    if divider:
        lines += ["xdiv vdiv 0 tap0 ndiv0 ndiv1 fb slip divider", "cfb fb 0 {1f*cap_scale}", "cslip slip 0 {1f*cap_scale}"]
    else:
        lines += ["xdummy0 vdiv 0 tap0 tap_load"]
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
    ring's frequency, the rising edges of p0 and fb's rising and falling edges. With a
    snapshot file name, the node voltages at the end of the last transient are written
    there as .ic lines. With temp, a .temp line after the corner's header overrides its
    temperature, since ngspice keeps the last one.

    Only the runs that last DIVIDER_RUN and the snapshot's run carry the divider. The others
    run in a deck of their own with a tap_load on tap0, and give no fb edges. Where a call
    needs both decks, NAME.log holds both logs, so that it names one analysis a point.
    """
    last = len(points) - 1
    divided = [k for k, (_, _, stop) in enumerate(points) if stop >= DIVIDER_RUN or (snapshot and k == last)]
    short = [k for k in range(len(points)) if k not in divided]
    if short and divided:
        logs = [_ring_deck(corner, run_dir, f"{name}_short", name, points, short, False, None, temp),
                _ring_deck(corner, run_dir, name, name, points, divided, True, snapshot, temp)]
        (Path(run_dir) / f"{name}.log").write_text("".join(logs))
    elif short:
        _ring_deck(corner, run_dir, name, name, points, short, False, None, temp)
    else:
        _ring_deck(corner, run_dir, name, name, points, divided, True, snapshot, temp)
    vdd = corner.vdd
    results = []
    for k, (band, vctrl, stop) in enumerate(points):
        time, values = distinct_times(*read_wrdata(Path(run_dir) / f"{name}_{k}.txt", 9))
        phases = [measure.crossings(time, values[:, j], vdd / 2) for j in range(8)]
        try:
            frequency = held_frequency(phases, RING_START, stop)
        except ValueError as error:
            raise SimulationError(f"{name} point {k}, band {band} at {vctrl:.3f} V: {error}") from error
        fb = []
        for edge in ("rise", "fall"):
            try:
                fb.append(measure.crossings(time, values[:, 8], vdd / 2, edge) if k in divided else np.array([]))
            except ValueError:
                fb.append(np.array([]))
        results.append((frequency, phases[0][phases[0] > RING_START], *fb))
    return results


def _ring_deck(corner, run_dir, deck_name, name, points, keys, divider, snapshot, temp):
    """One deck of ring runs at the points whose index is in keys, returning its log."""
    vdd = corner.vdd
    body = [f".temp {temp:g}"] if temp is not None else []
    body += supply(vdd) + control("pd", "pd", 0) + control("preset", "preset", 0)
    body += band_lines(points[keys[0]][0], vdd) + ndiv_lines(vdd)
    body += ["vvctrl vctrl_drive 0 dc 0", "rvctrl vctrl_drive vctrl 1k"]
    body += [f"vdiv vdiv 0 pwl(0 0 200p {vdd:g})"]
    body += clock_path(divider) + [ring_kick("", vdd)]

    # The plain Newton start of the operating point never converged here, and gave up after
    # 100 iterations before gmin stepping. The runs without the divider skip it.
    if not divider:
        body += [".option noopiter"]

    # p0 again where there is no fb, so that every data file has nine columns
    fb = "v(fb)" if divider else "v(p0)"
    phases = " ".join(f"v(p{k})" for k in range(8))
    controls = []
    for k in keys:
        band, vctrl, stop = points[k]
        controls += [f"alter v{pin} dc={value}" for pin, value in band_levels(band, vdd)]
        controls += [f"alter vvctrl dc={vctrl:.6g}", f"tran {FIT_STEP:.3g} {stop:.6g} 0 {FIT_STEP:.3g}",
                     f"wrdata {name}_{k}.txt {phases} {fb}"]
        if snapshot and k == keys[-1]:
            controls += [f"wrnodev {snapshot}"]
        controls += ["destroy all"]
    text = deck(f"ring fit {deck_name}", corner, run_dir, body, controls, levels=levels_present(LEVELS[:-1]))
    return run_deck(text, run_dir, deck_name, tolerate=TOLERATED)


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

    snapshot = None
    progress(f"ring fit: band {band}, " + ("secant step and lock run" if at_lock else
                                            f"{TABLE_POINTS} points over the window and the divider run"))
    if at_lock:
        # one secant step from preset, then the long run at the lock voltage
        second = secant_start(preset, curve[band], F_TARGET, low, high)
        runs = ring_runs(corner, run_dir, "secant", [(band, second, fit_run_length(TABLE_SLOW * curve[band]))])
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
        points = [(band, vctrl, estimate_run_length(bands, band, vctrl)) for vctrl in grid if vctrl not in reused]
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


# sources and drives of the ring fit, which the macro has as its own sources
SNAPSHOT_SKIPPED = {"vdd", "pd", "preset", "vdiv", "vctrl", "vctrl_drive", "ndiv0", "ndiv1"} | \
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
