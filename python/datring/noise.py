"""Noise budget equations: the ring's impulse sensitivity, phase noise through the loop, jitter.

Every figure here is an estimate. ngspice has no periodic noise analysis, so the ring's
noise comes from .noise at frozen points of its cycle weighted by the impulse sensitivity
function (ISF) measured with charge kicks, and the loop's from .noise of each block at its
bias point.
"""
import math
from pathlib import Path

import numpy as np

from datring import measure
from datring.netlist import join_continuations
from datring.tables import open_loop

BOLTZMANN = 1.380649e-23
THETA_GRID = 720


# ISF

def drop_glitches(rises, falls, shortest):
    """Rising and falling crossings without the pairs that lie closer than `shortest`.

    A kick on a slow edge can push the node back across the level for a moment, which
    shows as an extra fall and rise close together. Both crossings of such a pair go.
    """
    rises = measure.series("rises", rises, 0)
    falls = measure.series("falls", falls, 0)
    shortest = measure._number("shortest", shortest, positive=True)
    edges = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    kept = []
    for edge in edges:
        if kept and kept[-1][1] != edge[1] and edge[0] - kept[-1][0] < shortest:
            kept.pop()
        else:
            kept.append(edge)
    return (np.array([t for t, kind in kept if kind == 1]), np.array([t for t, kind in kept if kind == -1]))


def edge_cycles(edges_by_series, reference, preroll_end):
    """Pool crossing times of several series into (time, cycle count) pairs.

    `edges_by_series` maps a series name to its increasing crossing times, and `reference`
    names the series that counts whole cycles (p0 rising). Each other series gets the fixed
    offset in cycles that it holds against the reference before `preroll_end`, so duty-cycle
    and spacing errors drop out. Returns times and cycle counts sorted by time, and the
    reference's period before preroll_end.
    """
    if reference not in edges_by_series:
        raise ValueError(f"no reference series {reference}")
    ref = measure.increasing(reference, edges_by_series[reference], 3)
    early = ref[ref < preroll_end]
    if early.size < 3:
        raise ValueError(f"the reference needs three edges before {preroll_end:g} s, has {early.size}")
    index = np.arange(early.size)
    period, start = np.polyfit(index, early, 1)
    if period <= 0:
        raise ValueError("the reference edges do not advance")
    times, cycles = [], []
    for name, edges in edges_by_series.items():
        edges = measure.increasing(name, edges, 2)
        steps = np.diff(edges) / period
        if np.any(steps < 0.5) or np.any(steps > 1.5):
            raise ValueError(f"series {name} skips or repeats an edge")
        count = (edges - start) / period
        before = edges < preroll_end
        if np.count_nonzero(before) < 1:
            raise ValueError(f"series {name} has no edge before {preroll_end:g} s")
        offset = float(np.mean(count[before] - np.arange(np.count_nonzero(before))))
        times.append(edges)
        cycles.append(np.arange(edges.size) + offset)
    times = np.concatenate(times)
    cycles = np.concatenate(cycles)
    order = np.argsort(times)
    return times[order], cycles[order], float(period)


def kick_shifts(times, cycles, kicks, period, settle=1.0, end=None):
    """Phase shift in radians and kick phase for each kick, from pooled (time, cycles) edges.

    Between kicks the edges lie on a line. A kick's shift is the jump between the line of
    the edges after it (from `settle` periods on, up to the next kick) and the line before,
    both taken at the kick. Its phase is where the line before puts it in the cycle, 0 at
    a reference rising edge. The first kick's line before starts settle periods after the
    start of the edges.
    """
    times = measure.series("edge times", times, 4)
    cycles = measure.series("edge cycles", cycles, 4)
    kicks = measure.increasing("kick times", kicks, 1)
    period = measure._number("period", period, positive=True)
    end = float(times[-1]) + period if end is None else end
    bounds = np.concatenate([[times[0] - settle * period], kicks, [end]])

    def line(start, stop):
        inside = (times >= start + settle * period) & (times < stop)
        if np.count_nonzero(inside) < 4:
            raise ValueError(f"fewer than four edges between {start:g} and {stop:g} s")
        return np.polyfit(times[inside], cycles[inside], 1)

    lines = [line(bounds[k], bounds[k + 1]) for k in range(bounds.size - 1)]
    shift, theta = [], []
    for k, kick in enumerate(kicks):
        before, after = np.polyval(lines[k], kick), np.polyval(lines[k + 1], kick)
        shift.append(2 * math.pi * (after - before))
        theta.append(2 * math.pi * np.mod(before, 1.0))
    return np.array(shift), np.array(theta)


def isf_grid(theta, sensitivity, points=THETA_GRID):
    """Sensitivity on an even grid over one cycle, periodic linear interpolation of the kicks."""
    theta = measure.series("kick phases", theta, 3)
    sensitivity = measure.series("sensitivity", sensitivity, 3)
    if theta.size != sensitivity.size:
        raise ValueError(f"{theta.size} phases for {sensitivity.size} sensitivities")
    theta = np.mod(theta, 2 * math.pi)
    grid = np.arange(points) * 2 * math.pi / points
    return grid, np.interp(grid, theta, sensitivity, period=2 * math.pi)


def rms_and_dc(values):
    values = measure.series("ISF", values, 1)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# spectra

def read_noise(path):
    """Frequency and spectral density of an ngspice wrdata file of one noise spectrum."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: can't read the noise spectrum ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected frequency and one spectrum, found {data.shape[1]} columns")
    f, density = data[:, 0], data[:, 1]
    measure.increasing(f"{path} frequencies", f, 2)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"{path}: spectral density must be finite and not negative")
    return f, density


def white_and_flicker(f, density):
    """Split a current noise density (A/√Hz) into its white floor and the excess above it, in A²/Hz.

    The floor is the lowest power density of the sweep, which must reach past the flicker corner.
    """
    f = measure.increasing("noise frequencies", f, 2)
    power = measure.series("noise density", density, 2) ** 2
    white = float(np.min(power))
    return white, np.maximum(power - white, 0.0)


def ring_phase_noise(f, sensitivity, white, flicker, nodes):
    """Free-running ring phase noise S_φ(f) in rad²/Hz, single-sided.

    `sensitivity` is the ISF over qmax (rad/C) at the frozen points of the cycle, `white`
    the white current density there (A²/Hz), `flicker` the excess density there at each
    offset (points × frequencies). A kick of charge q moves the phase by s·q, so a current
    i(t) gives dφ/dt = s(ω0 t)·i(t). White noise folds through the whole ISF and flicker
    through its mean, so S_φ = nodes·(mean(s²·S_white) + mean(s·√S_flicker)²)/(2πf)². This
    is Hajimiri's form with L = S_φ/2 and single-sided densities.
    """
    f = measure.increasing("offsets", f, 1)
    sensitivity = measure.series("sensitivity", sensitivity, 1)
    white = measure.series("white density", white, 1)
    flicker = np.asarray(flicker, dtype=float)
    if white.size != sensitivity.size or flicker.shape != (sensitivity.size, f.size):
        raise ValueError("the ISF points, white densities and flicker densities do not match")
    thermal = np.mean(sensitivity ** 2 * white)
    upconverted = np.mean(sensitivity[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * (thermal + upconverted) / (2 * math.pi * f) ** 2


def resistor_density(r, temp_c):
    """Thermal voltage noise of a resistor, V²/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def phase_noise_dbc(f, s_phi, offset):
    """L at one offset in dBc/Hz from a single-sided S_φ (rad²/Hz) over f, log-log between points.

    L = S_φ/2. The offset must lie inside f, and S_φ must be positive there.
    """
    f = measure.increasing("offsets", f, 2)
    s_phi = measure.series("phase noise", s_phi, 2)
    if s_phi.size != f.size:
        raise ValueError(f"{s_phi.size} densities for {f.size} offsets")
    if np.any(s_phi <= 0):
        raise ValueError("phase noise density must be positive")
    offset = measure._number("offset", offset, positive=True)
    if not f[0] <= offset <= f[-1]:
        raise ValueError(f"offset {offset:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    density = math.exp(float(np.interp(math.log(offset), np.log(f), np.log(s_phi))))
    return 10 * math.log10(density / 2)


def figure_of_merit(l_dbc, f0, offset, power):
    """Oscillator figure of merit in dB: -L(Δf) + 20 log10(f0/Δf) - 10 log10(P/1 mW).

    `l_dbc` is L at the offset in dBc/Hz, f0 and the offset in Hz, the power in W.
    """
    l_dbc = measure._number("phase noise", l_dbc)
    f0 = measure._number("oscillation frequency", f0, positive=True)
    offset = measure._number("offset", offset, positive=True)
    power = measure._number("power", power, positive=True)
    return -l_dbc + 20 * math.log10(f0 / offset) - 10 * math.log10(power / 1e-3)


def mean_power(time, current, vdd, start, stop):
    """Mean power from a supply between start and stop, trapezoidal in time.

    `current` is the current drawn from the supply, positive when the circuit draws it (the
    negative of ngspice's current through the source). The window should hold whole periods.
    """
    vdd = measure._number("supply voltage", vdd, positive=True)
    power = vdd * measure.window_mean(time, current, start, stop, "supply current")
    if not power > 0:
        raise ValueError(f"the supply delivers {power:g} W, not a positive power")
    return power


# loop transfers

def ring_transfer(f, icp, kvco, ratio, delay, loop_filter):
    """|φ_out/φ_ring|², the ring's own phase high-passed by the loop: 1/(1+G)."""
    g = open_loop(f, icp, kvco, ratio, delay, loop_filter)
    return np.abs(1 / (1 + g)) ** 2


def vctrl_transfer(f, icp, kvco, ratio, delay, loop_filter):
    """|φ_out/v_ctrl|² in rad²/V², a voltage added at vctrl: 2π·Kvco/s through 1/(1+G)."""
    g = open_loop(f, icp, kvco, ratio, delay, loop_filter)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return np.abs(2 * math.pi * kvco / s / (1 + g)) ** 2


def input_transfer(f, icp, kvco, ratio, delay, loop_filter):
    """|φ_out/φ_in|², a phase at the PFD input low-passed by N·G/(1+G)."""
    g = open_loop(f, icp, kvco, ratio, delay, loop_filter)
    return np.abs(ratio * g / (1 + g)) ** 2


# jitter

def log_grid(low, high, points_per_decade=50):
    low = measure._number("low", low, positive=True)
    high = measure._number("high", high, positive=True)
    if not high > low:
        raise ValueError(f"empty band {low:g} to {high:g} Hz")
    count = int(math.ceil(points_per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def rms_jitter(f, s_phi, f_out):
    """rms time jitter in seconds of an output at f_out from single-sided S_φ (rad²/Hz) over f.

    The phase variance is the integral of S_φ, trapezoidal in f over the points given.
    """
    f = measure.increasing("offsets", f, 2)
    s_phi = measure.series("phase noise", s_phi, 2)
    if s_phi.size != f.size:
        raise ValueError(f"{s_phi.size} densities for {f.size} offsets")
    if np.any(s_phi < 0):
        raise ValueError("phase noise density must not be negative")
    f_out = measure._number("output frequency", f_out, positive=True)
    variance = float(np.trapezoid(s_phi, f))
    return math.sqrt(variance) / (2 * math.pi * f_out)


def shares(jitters):
    """Each source's share of the total variance in percent, by name."""
    total = sum(value ** 2 for value in jitters.values())
    if not total > 0:
        raise ValueError("no jitter to share")
    return {name: 100 * value ** 2 / total for name, value in jitters.items()}


# The architecture's jitter budget (Spacing, duty cycle, jitter and power budgets): each
# line, the bench's sources it holds, and its budget in seconds
BUDGET_LINES = (
    ("starving current path", ("vi_stage and bias",), 2.4e-12),
    ("ring devices", ("ring",), 2.0e-12),
    ("pump, cp_buffer and filter resistor", ("pump with bias and cp_buffer", "loop filter resistor"), 1.2e-12),
    ("divider, PFD and phase buffers", ("divider", "pfd", "phase buffer"), 0.4e-12),
    ("reference", ("reference",), 0.1e-12),
)
BUDGET_TOTAL = 3.4e-12


def budget_rows(jitters):
    """(line, jitter, budget, excess) for each budget line and the sum, excess 0 within budget.

    A line's jitter is the root sum of squares of its sources. Every source must fall in
    exactly one line.
    """
    named = [source for _, sources, _ in BUDGET_LINES for source in sources]
    if sorted(named) != sorted(jitters):
        raise ValueError(f"sources {sorted(jitters)} don't match the budget's {sorted(named)}")
    rows = []
    for line, sources, limit in BUDGET_LINES + (("sum of squares", tuple(named), BUDGET_TOTAL),):
        values = [jitters[source] for source in sources]
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"jitter of {line} is not a number at least 0")
        value = math.sqrt(sum(item ** 2 for item in values))
        rows.append((line, value, limit, max(0.0, value - limit)))
    return rows


# edges of driven cells: the divider, the PFD and the phase buffers

RAILS = {"0", "vdd", "vss"}


def parse_subckts(text):
    """Subcircuits of a SPICE text by lower-case name: (ports, element lines), continuations joined."""
    subckts, current = {}, None
    for line in join_continuations(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError("an .ends without its .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            subckts[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return subckts


def flatten(subckts, name, prefix, connections):
    """Elements of one instance as (kind, name, nodes), node names as ngspice flattens them.

    `prefix` is the instance name (xdiv), `connections` the nodes on its ports. Transistors
    (first letter n or m) keep drain, gate, source and bulk, resistors and capacitors their
    two nodes, and subcircuit instances are expanded.
    """
    if name not in subckts:
        raise ValueError(f"no subcircuit {name}")
    ports, elements = subckts[name]
    if len(ports) != len(connections):
        raise ValueError(f"{prefix}: {name} has {len(ports)} ports, given {len(connections)} nodes")
    mapping = dict(zip(ports, connections))

    def node(word):
        return word if word == "0" else mapping.get(word, f"{prefix}.{word}")

    flat = []
    for words in elements:
        kind = words[0][0]
        if kind in "nm":
            flat.append(("m", f"{prefix}.{words[0]}", [node(word) for word in words[1:5]]))
        elif kind in "rc":
            flat.append((kind, f"{prefix}.{words[0]}", [node(word) for word in words[1:3]]))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            flat += flatten(subckts, nodes[-1], f"{prefix}.{words[0]}", [node(word) for word in nodes[:-1]])
        else:
            raise ValueError(f"{prefix}: unexpected element {words[0]}")
    return flat


def stage_inputs(elements, output, rails=RAILS):
    """Nodes that can move `output`: gates of its channel-connected transistors, far ends of its resistors."""
    group, todo = {output}, [output]
    while todo:
        here = todo.pop()
        for kind, _, nodes in elements:
            if kind == "m" and here in (nodes[0], nodes[2]):
                other = nodes[2] if nodes[0] == here else nodes[0]
                if other not in rails and other not in group:
                    group.add(other)
                    todo.append(other)
    inputs = set()
    for kind, _, nodes in elements:
        if kind == "m" and (nodes[0] in group or nodes[2] in group):
            inputs.add(nodes[1])
        elif kind == "r" and (nodes[0] in group) != (nodes[1] in group):
            inputs.add(nodes[1] if nodes[0] in group else nodes[0])
    return inputs - rails - group


def trace_edge(crossings, inputs, output, at, stops, window, longest=40):
    """Nodes and crossing times that carried an edge, from `output` at `at` back to a stop node.

    At each node the cause is the input (from `inputs`, a node to set map) whose crossing
    came last before the node's own, within `window`. The stop node is not in the list.
    """
    path, node, time = [], output, at
    while node not in stops:
        path.append((node, time))
        if len(path) > longest:
            raise ValueError(f"the edge at {output} passes more than {longest} nodes")
        candidates = []
        for source in inputs.get(node, ()):
            earlier = np.asarray(crossings.get(source, ()), dtype=float)
            earlier = earlier[(earlier < time) & (earlier > time - window)]
            if earlier.size:
                candidates.append((float(earlier.max()), source))
        if not candidates:
            raise ValueError(f"no input of {node} switches in the {window:g} s before its edge at {time:g} s")
        time, node = max(candidates)
    return path


def slew_at(time, values, at):
    """|dv/dt| at one time, from the two samples either side of it."""
    time = measure.increasing("time", time, 2)
    values = measure.series("values", values, 2)
    k = int(np.searchsorted(time, at))
    if not 0 < k < time.size:
        raise ValueError(f"{at:g} s lies outside the run")
    slope = abs(values[k] - values[k - 1]) / (time[k] - time[k - 1])
    if not slope > 0:
        raise ValueError(f"no slope at {at:g} s")
    return float(slope)


def timing_density(offsets, f, density, slew, f_sample, tail=0.01):
    """Timing error density (s²/Hz) at the offsets of edges that sample a node's noise voltage.

    `density` is the node's noise voltage (V/√Hz, single-sided) over f, held at its switching
    point. The edges sample it f_sample times a second, so the noise above f_sample/2 folds
    down: S_t(f) = [S_v(f) + Σ_k≥1 (S_v(k·fs - f) + S_v(k·fs + f))] / slew². The sum runs to
    the sweep's end, and the part past it, S_v(f_end)·f_end/fs for a falling 1/f² tail, must
    be under `tail` of it.
    """
    offsets = measure.increasing("offsets", offsets, 1)
    f = measure.increasing("noise frequencies", f, 2)
    power = measure.series("noise density", density, 2) ** 2
    if power.size != f.size:
        raise ValueError(f"{power.size} densities for {f.size} frequencies")
    slew = measure._number("slew", slew, positive=True)
    f_sample = measure._number("sample rate", f_sample, positive=True)
    if offsets[0] < f[0] or offsets[-1] >= f_sample / 2:
        raise ValueError("the offsets must lie inside the sweep and below half the sample rate")
    log_f, log_power = np.log(f), np.log(np.maximum(power, 1e-60))

    def at(points):
        return np.exp(np.interp(np.log(points), log_f, log_power))

    images = f_sample * np.arange(1, int((f[-1] - offsets[-1]) // f_sample) + 1)
    if images.size == 0:
        raise ValueError("the noise sweep ends below the sample rate")
    folded = at(offsets) + np.array([np.sum(at(images - x)) + np.sum(at(images[images + x <= f[-1]] + x))
                                     for x in offsets])
    beyond = 2 * power[-1] * f[-1] / f_sample
    if beyond > tail * float(np.min(folded)):
        raise ValueError(f"the noise sweep ends at {f[-1]:g} Hz before the node's noise has fallen")
    return folded / slew ** 2
