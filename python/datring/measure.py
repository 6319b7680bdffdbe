"""Waveform measurements for the datring benches."""
import numpy as np

EDGES = ("rise", "fall")


def series(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def increasing(name, values, minimum=1):
    values = series(name, values, minimum)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return values


def _number(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, got {value!r}") from error
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _whole(name, value, minimum):
    try:
        whole = int(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a whole number, got {value!r}") from error
    if whole != value or whole < minimum:
        raise ValueError(f"{name} must be a whole number >= {minimum}, got {value!r}")
    return whole


def _waveform(time, signal):
    time = increasing("time", time, 2)
    signal = series("signal", signal, 2)
    if signal.size != time.size:
        raise ValueError(f"time has {time.size} samples but signal has {signal.size}")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times where `signal` crosses `level`, linearly interpolated between samples.

    A sample at or above the level is high. A rising crossing goes from low to high and a
    falling one from high to low, so rises and falls always alternate.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time, signal = _waveform(time, signal)
    level = _number("level", level)

    high = signal >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise ValueError(f"signal never crosses {level:g} on a {edge}")

    # linear interpolation
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def edges_from_columns(time, values, level, edge="rise"):
    """Crossings of each column of a (samples, columns) array, such as read_wrdata returns."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] == 0:
        raise ValueError(f"values must be a (samples, columns) array, got shape {values.shape}")
    return [crossings(time, values[:, column], level, edge) for column in range(values.shape[1])]


def window_mean(time, values, start, stop, name="current"):
    """Time average of values from start to stop, trapezoidal, the ends interpolated between samples."""
    time = increasing("time", time, 2)
    values = series(name, values, 2)
    if values.size != time.size:
        raise ValueError(f"{values.size} {name}s for {time.size} times")
    start, stop = _number("start", start), _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s is empty or lies outside the run")
    inside = (time > start) & (time < stop)
    at = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(at, time, values), at) / (stop - start))


def mean_period(edges):
    """Mean spacing of successive edges, from the first to the last."""
    edges = increasing("edges", edges, 2)
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(time, signal, level, skip=0):
    """Mean frequency in Hz over the rising crossings left after skipping the first `skip`."""
    skip = _whole("skip", skip, 0)
    rises = crossings(time, signal, level, "rise")[skip:]
    if rises.size < 3:
        raise ValueError(f"need two whole periods after skipping {skip}, found {max(rises.size - 1, 0)}")
    return 1.0 / mean_period(rises)


def duty_cycle(time, signal, level):
    """Percent of time high, over the whole periods that follow the first rising crossing."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < 2:
        raise ValueError("need one whole period, found fewer than two rising crossings")

    # first fall after each rise
    falls = falls[falls > rises[0]]
    periods = rises.size - 1
    if falls.size < periods:
        raise ValueError("a period has no falling crossing")
    high = np.sum(falls[:periods] - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def phase_offsets(ref_edges, fb_edges):
    """For each fb edge, fb minus its nearest ref edge in seconds, positive when fb is late.

    Only fb edges with a ref edge within half a reference period count. The reference
    period is the mean spacing of the ref edges.
    """
    ref = increasing("ref_edges", ref_edges, 2)
    fb = increasing("fb_edges", fb_edges, 1)
    half = mean_period(ref) / 2

    # nearest ref edge
    right = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    left = right - 1
    nearest = np.where(fb - ref[left] <= ref[right] - fb, ref[left], ref[right])

    offsets = fb - nearest
    offsets = offsets[np.abs(offsets) < half]
    if offsets.size == 0:
        raise ValueError("no fb edge lies within half a reference period of a ref edge")
    return offsets


def cycle_slips(ref_edges, fb_edges, start, stop):
    """Whole reference periods that fb gains or loses against ref between start and stop.

    The span [start, stop) is cut into one window for each ref rising edge inside it, at
    the midpoints between successive edges, so the first window opens at start and the
    last closes at stop. A locked loop puts one fb rising edge in each window. A window
    with n fb edges counts |n - 1| slips: none is a period lost, two a period gained. Each
    end window must reach at least a quarter of the mean ref period past its own edge, so
    that start and stop lie near halfway between ref edges and no edge is cut off.
    """
    ref = increasing("ref_edges", ref_edges, 2)
    fb = increasing("fb_edges", fb_edges, 1)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"stop {stop:g} must come after start {start:g}")
    inside = ref[(ref >= start) & (ref < stop)]
    if inside.size == 0:
        raise ValueError("no ref edge lies between start and stop")
    quarter = mean_period(ref) / 4
    if inside[0] - start < quarter or stop - inside[-1] < quarter:
        raise ValueError("start and stop must lie at least a quarter period from the ref edges inside")
    bounds = np.concatenate([[start], (inside[:-1] + inside[1:]) / 2, [stop]])
    counts = np.histogram(fb[(fb >= start) & (fb < stop)], bins=bounds)[0]
    return int(np.sum(np.abs(counts - 1)))


def wander(offsets, last):
    """Peak-to-peak of the last `last` offsets."""
    last = _whole("last", last, 2)
    offsets = series("offsets", offsets, 1)
    if offsets.size < last:
        raise ValueError(f"asked for the last {last} offsets but only {offsets.size} were given")
    tail = offsets[-last:]
    return float(np.max(tail) - np.min(tail))


def hold_shift(offsets, window):
    """Shift of the mean offset from the second-last `window` offsets to the last `window`.

    A loop that holds lock gives the same mean in both windows. A residual settling tail
    moves it, by about `window` times its drift a cycle. Returns the magnitude.
    """
    window = _whole("window", window, 1)
    offsets = series("offsets", offsets, 1)
    if offsets.size < 2 * window:
        raise ValueError(f"two windows of {window} need {2 * window} offsets, got {offsets.size}")
    last = offsets[-window:]
    before = offsets[-2 * window:-window]
    return float(abs(np.mean(last) - np.mean(before)))


def spacing_errors(edges_by_phase, period):
    """Deviation of each adjacent-phase spacing from period/M, in seconds.

    edges_by_phase holds M rising-edge arrays in phase order, each lagging the one before
    by period/M. Returns an array of shape (cycles, M) over every cycle that all phases
    share. Column k is the spacing from phase k to phase k+1, and the last column is the
    spacing from phase M-1 to phase 0 of the next cycle. A phase edge belongs to a cycle
    when it is the nearest one to its ideal time and within half a period of it.

    Pass the measured period, such as mean_period of phase 0. A nominal period that is off
    by dT moves every error by dT/M.
    """
    period = _number("period", period, positive=True)
    if len(edges_by_phase) < 2:
        raise ValueError(f"need at least two phases, got {len(edges_by_phase)}")
    phases = [increasing(f"phase {k} edges", edges, 1) for k, edges in enumerate(edges_by_phase)]
    count = len(phases)
    step = period / count

    def nearest(edges, target):
        best = edges[np.argmin(np.abs(edges - target))]
        return best if abs(best - target) < period / 2 else None

    rows = []
    for start in phases[0]:
        cycle = [start]
        for k in range(1, count):
            cycle.append(nearest(phases[k], start + k * step))
        cycle.append(nearest(phases[0], start + period))
        if any(edge is None for edge in cycle):
            continue
        rows.append(np.diff(cycle) - step)

    if not rows:
        raise ValueError("no cycle is shared by all phases")
    return np.array(rows)


def reference_spur_dbc(edges, f_out, f_ref):
    """Reference sideband of a clock from its rising-edge times, in dBc.

    Over the whole reference periods from the first edge, a straight line in edge index
    (the mean period) and a sine and cosine at f_ref are fitted to the edge times by least
    squares, together, so that the line does not take up part of the sine. The sine
    amplitude A is a time error, its phase deviation is beta = 2*pi*f_out*A, and each
    sideband is beta/2 of the carrier. An error-free clock gives -inf.
    """
    f_out = _number("f_out", f_out, positive=True)
    f_ref = _number("f_ref", f_ref, positive=True)
    if f_ref >= f_out / 2:
        raise ValueError(f"f_ref {f_ref:g} must be below half of f_out {f_out:g}")
    edges = increasing("edges", edges, 3)

    # whole reference periods
    # The tiny margins keep rounding from losing the last period or letting in the edge
    # that starts the next one.
    whole = np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-12))
    if whole < 2:
        raise ValueError(f"need two whole reference periods, edges span {(edges[-1] - edges[0]) * f_ref:.3g}")
    end = edges[0] + whole / f_ref
    window = edges[edges < end - 0.25 / f_out]

    # line and sine together
    index = np.arange(window.size)
    angle = 2 * np.pi * f_ref * (window - edges[0])
    design = np.column_stack([np.ones(window.size), index, np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(design, window, rcond=None)[0]
    amplitude = np.hypot(solution[2], solution[3])

    beta = 2 * np.pi * f_out * amplitude
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


def _band(k, table):
    try:
        vctrl, f = table
    except (TypeError, ValueError) as error:
        raise ValueError(f"band {k} must be a (vctrl, f) pair") from error
    vctrl = series(f"band {k} vctrl", vctrl, 2)
    f = series(f"band {k} f", f, 2)
    if f.size != vctrl.size:
        raise ValueError(f"band {k} has {vctrl.size} vctrl values but {f.size} frequencies")

    # rows in vctrl order
    order = np.argsort(vctrl)
    if np.any(np.diff(vctrl[order]) == 0):
        raise ValueError(f"band {k} repeats a vctrl value")
    step = np.diff(f[order])
    if not (np.all(step >= 0) or np.all(step <= 0)) or np.all(step == 0):
        raise ValueError(f"band {k} frequency is not monotonic in vctrl")
    return np.min(f), np.max(f)


def band_overlap(tables):
    """Smallest overlap in Hz of adjacent bands, negative for a gap.

    tables is a list of (vctrl, f) per band in band order. Each band's range comes from its
    own table, and the overlap of bands k and k+1 is min(top) - max(bottom), which does not
    depend on which of the two is higher.
    """
    if len(tables) < 2:
        raise ValueError(f"need at least two bands, got {len(tables)}")
    ranges = [_band(k, table) for k, table in enumerate(tables)]
    overlaps = [min(top_a, top_b) - max(low_a, low_b)
                for (low_a, top_a), (low_b, top_b) in zip(ranges[:-1], ranges[1:])]
    return float(min(overlaps))


def divider_error_pct(f_ring, f_fb, n):
    """Percent error of the divided clock: 100*|n*f_fb - f_ring|/f_ring."""
    f_ring = _number("f_ring", f_ring, positive=True)
    f_fb = _number("f_fb", f_fb, positive=True)
    n = _whole("n", n, 1)
    return 100.0 * abs(n * f_fb - f_ring) / f_ring


def kvco(vctrl, f):
    """Tuning gain in Hz/V, one value per interval of vctrl.

    Value i is (f[i+1] - f[i]) / (vctrl[i+1] - vctrl[i]), the central difference at the
    interval midpoint (vctrl[i] + vctrl[i+1]) / 2.
    """
    vctrl = increasing("vctrl", vctrl, 2)
    f = series("f", f, 2)
    if f.size != vctrl.size:
        raise ValueError(f"vctrl has {vctrl.size} values but f has {f.size}")
    return np.diff(f) / np.diff(vctrl)


def midpoints(vctrl):
    """Interval midpoints that kvco values belong to."""
    vctrl = increasing("vctrl", vctrl, 2)
    return (vctrl[:-1] + vctrl[1:]) / 2


COUNT_PCT = 100 / 64
TUNING_POINTS = ("bottom", "above bottom", "middle", "below top", "top")


def _ring_end(name, end, kept):
    """Tuning points and band frequencies of one temperature end, checked."""
    try:
        vctrl, f, band_0, band_1 = end["vctrl"], end["f"], end["band_0"], end["band_1"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{name} end needs vctrl, f, band_0 and band_1") from error
    vctrl = increasing(f"{name} vctrl", vctrl)
    f = series(f"{name} f", f)
    if vctrl.size != len(TUNING_POINTS) or f.size != len(TUNING_POINTS):
        raise ValueError(f"{name} end needs {len(TUNING_POINTS)} tuning points "
                         f"({', '.join(TUNING_POINTS)}), got {vctrl.size} and {f.size}")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError(f"{name} f must be positive and rise with vctrl")
    middle = (vctrl[0] + vctrl[-1]) / 2
    if abs(vctrl[2] - middle) > 1e-3:
        raise ValueError(f"{name} middle point {vctrl[2]:.4f} V is not the window's middle {middle:.4f} V")
    inner = (vctrl[1] - vctrl[0], vctrl[-1] - vctrl[-2])
    if any(step > 2 * kept for step in inner):
        raise ValueError(f"{name} edge points lie more than {2 * kept * 1e3:g} mV inside the window")
    band_0 = _number(f"{name} band_0", band_0, positive=True)
    band_1 = _number(f"{name} band_1", band_1, positive=True)
    if band_1 <= band_0:
        raise ValueError(f"{name} band 1 ({band_1:g} Hz) is not faster than band 0 ({band_0:g} Hz)")
    return vctrl, f, band_0, band_1


def drift_rule(cold, hot, kept=0.02, count_pct=COUNT_PCT):
    """The architecture's fine-range rule at one corner, figures in percent.

    cold and hot are the ring at fixed code at the two temperature ends. Each holds "vctrl"
    and "f" at the start band, five points rising over the window (its bottom, a point just
    above it, its middle, a point just below the top, its top), and "band_0" and "band_1",
    those bands' frequencies at mid-window. Half the fine range must exceed half the band
    step, one count, the drift and the share of f that the `kept` volts at the edge cover.

    The drift is the cold mid-window f over the hot one, minus 1. The need takes its
    magnitude, since the loop must follow the drift whichever way it goes. The fine range
    is the smaller of the two ends, the step and the edge share the larger.
    """
    kept = _number("kept", kept, positive=True)
    count_pct = _number("count_pct", count_pct)
    if count_pct < 0:
        raise ValueError(f"count_pct must not be negative, got {count_pct}")
    ends = [_ring_end("cold", cold, kept), _ring_end("hot", hot, kept)]

    fine = min(50 * (f[-1] - f[0]) / f[2] for _, f, _, _ in ends)
    step = max(100 * (band_1 / band_0 - 1) for _, _, band_0, band_1 in ends)
    edge = max(max(100 * kept * (f[1] - f[0]) / (v[1] - v[0]) / f[0],
                   100 * kept * (f[-1] - f[-2]) / (v[-1] - v[-2]) / f[-1]) for v, f, _, _ in ends)
    drift = 100 * (ends[0][1][2] / ends[1][1][2] - 1)
    need = step / 2 + count_pct + abs(drift) + edge
    return {"drift_pct": float(drift), "fine_range_pct": float(fine), "band_step_pct": float(step),
            "edge_share_pct": float(edge), "rule_need_pct": float(need),
            "rule_margin_pct": float(fine - need)}


def differential_edges(time, diff, hysteresis):
    """Zero crossings of a differential signal, both ways, each counted once.

    A crossing counts only when the signal, after passing -hysteresis, goes on to pass
    +hysteresis (or the other way round), and its time is the last zero crossing before
    that, linearly interpolated. So a slow start that wanders about zero gives one edge and
    not a burst. The first pass of either level sets the side the signal starts on and is no
    edge. Returns the edge times and their directions (+1 rising, -1 falling).
    """
    time, diff = _waveform(time, diff)
    hysteresis = _number("hysteresis", hysteresis, positive=True)

    times, directions = [], []
    side = 0
    last_zero = None
    for i in range(1, diff.size):
        a, b = diff[i - 1], diff[i]
        if (a < 0) != (b < 0):
            last_zero = time[i - 1] - a * (time[i] - time[i - 1]) / (b - a)
        if b >= hysteresis and side <= 0:
            if side < 0:
                times.append(last_zero)
                directions.append(1)
            side = 1
        elif b <= -hysteresis and side >= 0:
            if side > 0:
                times.append(last_zero)
                directions.append(-1)
            side = -1
    return np.array(times), np.array(directions, dtype=int)


def start_cycles_lost(time, diff, hysteresis, steady_cycles=4, spread_max=0.02):
    """Cycles that a ring's start costs against its own free-running period, from t = 0.

    diff is a stage's differential output (outp - outn) from release at t = 0, when the
    stage sits at outp = outn. The edges are its zero crossings both ways, as
    differential_edges gives them, numbered j = 1, 2, ... from release. A ring that had run
    freely from t = 0 starts on such a crossing, so its edge j lies at j*T/2.

    The steady window is the last 2*steady_cycles + 1 edges, steady_cycles whole periods.
    The free-running period T is their span over steady_cycles. Each edge in the window and
    the one two edges on is one period, and (largest - smallest)/T of those is the spread,
    which must not exceed spread_max. The cycles lost are t_j/T - j/2, averaged over the
    last 2*steady_cycles edges (as many rising as falling, so the duty cycle cancels).
    At least one whole period must come before the window, so that it holds no part of
    the first cycle.

    Returns lost, T, the spread and the edge count.
    """
    steady_cycles = _whole("steady_cycles", steady_cycles, 2)
    spread_max = _number("spread_max", spread_max, positive=True)
    edges, _ = differential_edges(time, diff, hysteresis)
    window = 2 * steady_cycles + 1
    if edges.size < window + 2:
        raise ValueError(f"need {window + 2} edges ({steady_cycles} steady periods and one before), "
                         f"found {edges.size}")
    steady = edges[-window:]
    period = (steady[-1] - steady[0]) / steady_cycles
    if period <= 0:
        raise ValueError("the steady edges do not advance")
    periods = steady[2:] - steady[:-2]
    spread = float((np.max(periods) - np.min(periods)) / period)
    if spread > spread_max:
        raise ValueError(f"the ring does not settle, period spread {100 * spread:.2f}% "
                         f"over the last {steady_cycles} periods (at most {100 * spread_max:g}%)")
    number = np.arange(1, edges.size + 1)[-(window - 1):]
    lost = float(np.mean(edges[-(window - 1):] / period - number / 2))
    return {"lost": lost, "period": float(period), "spread": spread, "edges": int(edges.size)}
