"""vco bench: every band over the control window, ring loaded by its buffers and the divider."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure, units  # noqa: E402
from datring.netlist import NetlistError  # noqa: E402
from datring.spice import (CORNERS, CROSSINGS, SimulationError, bench_corner, level,  # noqa: E402
                           print_figures, read_wrdata, run_deck)

CELLS = ["cgm_bias", "vi_stage", "ring_stage", "phase_buffer", "tap_buffer", "tspc_div2", "div678"]
BANDS = 16
RATIO = 16
NDIV = (0, 1)
WINDOW_MARGIN = 0.2
GRID_POINTS = 7
MIN_CYCLES = 4

# All bands run in one transient, band 15 first and then 0 to 14. Band 15 is held at the
# top of the window until the divider counts right, and after that each band ramps across
# the window in the direction opposite to the one before, so that vctrl never jumps. A band
# switch happens at a window edge. The last band stays on until the fb period that holds its
# top of window has ended.
ORDER = (15,) + tuple(range(15))

# Six ring cycles a ramp keep the Kvco table at tt within 0.6% rms (2.6% at worst) of the
# table from seven, while five flattened its shape across the window.
RAMP_CYCLES = 6
HOLD_CYCLES = 1.5
TAIL_CYCLES = 0.5
SKIP_FB = 1

# Cycles are counted at the tt guesses below, and the slowest corner runs about 30% slower,
# so the first hold covers two fb periods from any starting state of the divider there.
PREROLL_CYCLES = (SKIP_FB + 2) * RATIO

# A 3 to 3.5 ps step froze the ring in a static state at ff, while 2 ps and 1 ps gave the
# same frequency, so the step is fixed at 2 ps.
STEP = 2e-12

# The operating point of the whole bench passes through singular gmin steps on nearly
# floating device nodes before it converges, and ngspice warns at each. An operating point
# that does not converge still prints an error, which fails the run.
TOLERATED = ("Warning: singular matrix:",)

# rough band frequencies at tt, only used to time the sweep
F_GUESS_LOW = 2.2e9
F_GUESS_HIGH = 6.2e9

TARGET = 4e9


def guess(band):
    return F_GUESS_LOW + (F_GUESS_HIGH - F_GUESS_LOW) * band / (BANDS - 1)


# sweep schedule

class Segment:
    """One band's part of the sweep."""

    def __init__(self, band, start, ramp_start, ramp_end, end, rising):
        self.band = band
        self.start = start
        self.ramp_start = ramp_start
        self.ramp_end = ramp_end
        self.end = end
        self.rising = rising

    @property
    def top(self):
        """A moment at which the band runs at the top of the window."""
        return self.ramp_end if self.rising else self.ramp_start


def schedule(bands, vdd, start=0.0):
    """Segments and the vctrl PWL points; the first band begins at the top of the window."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    segments = []
    points = []
    now = start
    for index, band in enumerate(bands):
        period = 1.0 / guess(band)
        rising = index % 2 == 1
        first, last = (low, high) if rising else (high, low)
        hold = (PREROLL_CYCLES if index == 0 else HOLD_CYCLES) * period
        ramp_start = now + hold
        ramp_end = ramp_start + RAMP_CYCLES * period
        tail = 1.5 * RATIO + 2 if index == len(bands) - 1 else TAIL_CYCLES
        end = ramp_end + tail * period
        points += [(now, first), (ramp_start, first), (ramp_end, last)]
        segments.append(Segment(band, now, ramp_start, ramp_end, end, rising))
        now = end
    points.append((now, points[-1][1]))
    return segments, points


def bit_points(segments, bit, vdd, complement, edge=20e-12):
    """One band bit as PWL points with real edges, changing at the start of each segment."""
    values = [(((segment.band >> bit) & 1) ^ complement) * vdd for segment in segments]
    points = [(0.0, values[0])]
    for segment, value, previous in zip(segments[1:], values[1:], values[:-1]):
        if value != previous:
            points += [(segment.start, previous), (segment.start + edge, value)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


# deck

# The filtered base gate line takes no guess. With one, the transient's operating point
# failed on KLU at tt ("timestep too small" on pd), and it solves the line from vpt anyway.
UNGUESSED = {"xvco.xvi.vptf"}


def nodesets(output):
    """.nodeset lines from the static run's operating point at the top of the window."""
    values = []
    for match in re.finditer(r"^(xbias\.\S+|xvco\.\S+|p[0-7]|iref|nbias|pbias)\s*=\s*([-+0-9.eE]+)\s*$",
                             output, re.MULTILINE):
        if match.group(1) in UNGUESSED:
            continue
        values.append(f"v({match.group(1)})={float(match.group(2)):.5g}")
    if len(values) < 20:
        raise SimulationError(f"only {len(values)} node voltages in the static operating point")
    return [".nodeset " + " ".join(values[start:start + 8]) for start in range(0, len(values), 8)]


def build_deck(corner, run_dir, segments, points, guesses=()):
    vdd = corner.vdd
    stop = segments[-1].end
    lines = [f"* vco bench, bands {segments[0].band} to {segments[-1].band}, {corner.name}"]
    lines += corner.header_lines()
    lines += corner.netlist_lines(CELLS, run_dir)
    for name in ("vco", "lane_load", "tap_load", "divider"):
        lines.append(f".include {level(name)}")
    lines += [
        "",
        "* The ring and its bias have their own supply so that their power is measured alone.",
        "* The divider and the tap loads ramp up from zero because their dynamic nodes leave",
        "* the operating point open.",
        f"Vdd vdd 0 {vdd:g}",
        f"Vring vring 0 {vdd:g}",
        f"Vdiv vdiv 0 pwl(0 0 200p {vdd:g})",
        "Vpd pdin 0 0",
        "Rpd pdin pd 1k",
        "",
        "* bias",
        "Xbias vdd 0 pd iref nbias pbias cgm_bias",
        "",
        "* vctrl from a low-impedance driver into the filter's shunt capacitor",
        f"Vctrl vsrc 0 {pwl(points)}",
        "Rctrl vsrc vctrl 100",
        "Cctrl vctrl 0 {0.3p*cap_scale}",
        "",
        "* band code and its complement",
    ]
    for bit in range(4):
        lines.append(f"Vb{bit} b{bit}s 0 {pwl(bit_points(segments, bit, vdd, 0))}")
        lines.append(f"Rb{bit} b{bit}s b{bit} 1k")
        lines.append(f"Vbb{bit} bb{bit}s 0 {pwl(bit_points(segments, bit, vdd, 1))}")
        lines.append(f"Rbb{bit} bb{bit}s bb{bit} 1k")
    phases = " ".join(f"p{k}" for k in range(8))
    lines += [
        "",
        "Vpreset preset 0 0",
        f"Xvco vring 0 pd vctrl iref preset b0 b1 b2 b3 bb0 bb1 bb2 bb3 {phases} vco",
        "",
        "* eight phase buffers, each into a lane",
    ]
    for k in range(8):
        lines.append(f"Xbuf{k} vdd 0 pd p{k} out{k} phase_buffer")
        lines.append(f"Xlane{k} out{k} 0 lane_load")
    lines += [
        "",
        "* tap buffer on p0 into the divider, loaded dummies on p1 to p7",
        "Xtap0 vdd 0 p0 tap0 tap_buffer",
        f"Vn0 ndiv0 0 {NDIV[0] * vdd:g}",
        f"Vn1 ndiv1 0 {NDIV[1] * vdd:g}",
        "Xdiv vdiv 0 tap0 ndiv0 ndiv1 fb slip divider",
        "Cfb fb 0 {1f*cap_scale}",
        "Cslip slip 0 {1f*cap_scale}",
    ]
    for k in range(1, 8):
        lines.append(f"Xtap{k} vdd 0 p{k} tap{k} tap_buffer")
        lines.append(f"Xtapload{k} vdiv 0 tap{k} tap_load")
    lines += [
        "",
        "* A short differential current kick starts the ring from its operating point. An .ic",
        "* on the ring nodes left nearly floating rails and device nodes in the operating point.",
        "Ikick p4 p0 pwl(0 0 20p 0 30p 20u 60p 20u 70p 0)",
        "",
        "* operating point guesses from the static run",
        *guesses,
    ]
    lines += [
        "",
        ".options klu",
        f".tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}",
        ".control",
        "run",
        "let iring = -i(Vring)",
        "wrdata vco_wave.txt v(p0) v(fb) iring v(xvco.vbn) v(xvco.vbp)",
        "echo datring_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build_static_deck(corner, run_dir):
    """DC sweep of vctrl with the bias and the ring as its load, for vbn and vbp at DC."""
    vdd = corner.vdd
    lines = [f"* vco bench, starving voltages at DC, {corner.name}"]
    lines += corner.header_lines()
    lines += corner.netlist_lines(CELLS, run_dir)
    lines += [
        f".include {level('vco')}",
        f"Vdd vdd 0 {vdd:g}",
        "Vpd pdin 0 0",
        "Rpd pdin pd 1k",
        "Xbias vdd 0 pd iref nbias pbias cgm_bias",
        "Vctrl vsrc 0 0.35",
        "Rctrl vsrc vctrl 100",
        "Vlow low 0 0",
        f"Vhigh high 0 {vdd:g}",
        "Xvco vdd 0 pd vctrl iref low high high high high low low low low p0 p1 p2 p3 p4 p5 p6 p7 vco",
        ".control",
        # swept downward: the operating point at the bottom failed to converge at ff_cold
        f"dc Vctrl {vdd - WINDOW_MARGIN + 0.05:g} {WINDOW_MARGIN - 0.05:g} -0.005",
        "wrdata vi_static.txt v(xvco.vbn) v(xvco.vbp)",
        f"alter Vctrl {vdd - WINDOW_MARGIN:g}",
        "op",
        "print all",
        "echo datring_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement

def cycle_means(time, signal, edges):
    """Mean of a signal over each interval between successive edges."""
    steps = np.diff(time) * (signal[1:] + signal[:-1]) / 2
    area = np.interp(edges, time, np.concatenate(([0.0], np.cumsum(steps))))
    return np.diff(area) / np.diff(edges)


def static_control(static, vbn, vbp):
    """vctrl that gives these starving gate voltages at DC, from the vi_stage's DC sweep.

    The ramp runs faster than vbn and vbp settle, so each cycle is placed at the vctrl whose
    DC starving voltages match the cycle's mean ones. The n and p readings are averaged.
    """
    control, static_n, static_p = (np.asarray(column, dtype=float) for column in static)
    if control.size < 2 or np.any(np.diff(static_n) <= 0) or np.any(np.diff(static_p) >= 0):
        raise SimulationError("vbn must rise and vbp fall with vctrl over the DC sweep")
    from_n = np.interp(vbn, static_n, control)
    from_p = np.interp(-np.asarray(vbp), -static_p, control)
    return (from_n + from_p) / 2


def band_cycles(rises, time, vbn, vbp, static, segments):
    """Per band: equivalent vctrl and frequency of each whole ring period after the switch."""
    if rises.size < 3:
        raise SimulationError(f"the ring ran only {max(rises.size - 1, 0)} cycles")
    periods = np.diff(rises)
    control = static_control(static, cycle_means(time, vbn, rises), cycle_means(time, vbp, rises))
    tables = {}
    for segment in segments:
        # the first cycle after a band switch is left out
        settled = segment.start + 1.0 / guess(segment.band)
        keep = (rises[:-1] >= settled) & (rises[1:] <= segment.end)
        if np.count_nonzero(keep) < MIN_CYCLES:
            raise SimulationError(f"band {segment.band}: only {np.count_nonzero(keep)} ring cycles on its ramp")
        order = np.argsort(control[keep])
        tables[segment.band] = (control[keep][order], 1.0 / periods[keep][order])
    return tables


def resample(vctrl, f, grid):
    """Frequency at each grid point from a straight line through the four nearest cycles."""
    vctrl = np.asarray(vctrl, dtype=float)
    f = np.asarray(f, dtype=float)
    if vctrl.size < 4 or vctrl.size != f.size:
        raise ValueError("need at least four (vctrl, f) cycles of equal count")
    values = []
    for point in grid:
        near = np.argsort(np.abs(vctrl - point))[:4]
        if np.ptp(vctrl[near]) <= 0:
            raise ValueError(f"no vctrl spread near {point:g} V")
        slope, offset = np.polyfit(vctrl[near], f[near], 1)
        values.append(slope * point + offset)
    return np.array(values)


def fb_periods(rises, fb_rises, skip):
    """(start, end, error in percent) for each whole fb period after the first `skip`.

    The ring frequency over a period is the count of ring rising edges in it over its length,
    as a counter would read it. Fractions of a cycle at each end are not used, since the
    divider's delay moves by tens of ps while the ring is swept.
    """
    rises = np.asarray(rises, dtype=float)
    fb_rises = np.asarray(fb_rises, dtype=float)[skip:]
    # an fb edge after the last ring edge closes a period that the wave does not cover
    if rises.size:
        fb_rises = fb_rises[fb_rises <= rises[-1]]
    if fb_rises.size < 2:
        raise SimulationError(f"fewer than two fb edges after the first {skip}")
    if rises.size < 2 or rises[0] > fb_rises[0] or rises[-1] < fb_rises[-1]:
        raise ValueError("ring edges must span the fb edges")
    counts = np.searchsorted(rises, fb_rises[1:]) - np.searchsorted(rises, fb_rises[:-1])
    periods = []
    for first, second, count in zip(fb_rises[:-1], fb_rises[1:], counts):
        length = second - first
        periods.append((first, second, measure.divider_error_pct(count / length, 1.0 / length, RATIO)))
    return periods


def top_errors(periods, segments):
    """Per band, the divider error over the fb period that holds the band's top of window."""
    errors = {}
    for segment in segments:
        found = [error for first, second, error in periods if first <= segment.top < second]
        if not found:
            raise SimulationError(f"band {segment.band}: no whole fb period at the top of the window")
        errors[segment.band] = found[0]
    return errors


def power_at(power, target):
    """Supply power interpolated at a frequency, from (frequency, power) pairs of every band."""
    pairs = sorted(power)
    f_values = np.array([f for f, _ in pairs])
    p_values = np.array([p for _, p in pairs])
    if f_values.size < 2 or not f_values[0] <= target <= f_values[-1]:
        raise ValueError(f"no power figures around {target / 1e9:g} GHz")
    return float(np.interp(target, f_values, p_values))


def run(corner, run_dir, bands=ORDER):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    segments, points = schedule(list(bands), corner.vdd, start=0.2e-9)
    static_output = run_deck(build_static_deck(corner, run_dir), run_dir, "vco_static")
    run_deck(build_deck(corner, run_dir, segments, points, nodesets(static_output)), run_dir, "vco",
             tolerate=TOLERATED)
    sweep, static = read_wrdata(run_dir / "vi_static.txt", 2)
    rising = np.argsort(sweep)
    sweep, static = sweep[rising], static[rising]
    time, values = read_wrdata(run_dir / "vco_wave.txt", 5)
    p0, fb, iring, vbn, vbp = values.T
    half = corner.vdd / 2

    rises = measure.crossings(time, p0, half, "rise")
    tables = band_cycles(rises, time, vbn, vbp, (sweep, static[:, 0], static[:, 1]), segments)
    periods = fb_periods(rises, measure.crossings(time, fb, half, "rise"), SKIP_FB)
    divider = top_errors(periods, segments)

    # ring and vi_stage power over each ramp, against the mean frequency there
    power = []
    for segment in segments:
        edges = rises[(rises >= segment.ramp_start) & (rises <= segment.ramp_end)]
        if edges.size >= 3:
            mask = (time >= edges[0]) & (time <= edges[-1])
            current = np.trapezoid(iring[mask], time[mask]) / (edges[-1] - edges[0])
            power.append(((edges.size - 1) / (edges[-1] - edges[0]), current * corner.vdd))
    return tables, divider, power


def units_4g(tables, unit_count, vdd):
    """Units conducting at the band whose mid-window frequency lies nearest 4 GHz."""
    middle = vdd / 2
    mid = {band: float(resample(*tables[band], [middle])[0]) for band in sorted(tables)}
    return units.units_at(unit_count, mid, TARGET)[1]


def figures_from(tables, divider, power, vdd, run_dir, unit_count):
    grid = np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, GRID_POINTS)
    missing = [band for band in range(BANDS) if band not in tables]
    if missing:
        raise SimulationError(f"no table for bands {missing}")
    resampled = [(grid, resample(*tables[band], grid)) for band in range(BANDS)]

    # f and kvco against vctrl, kvco at the grid points from the neighbouring intervals
    rows = ["band,vctrl_v,f_ghz,kvco_ghz_per_v"]
    centres = measure.midpoints(grid)
    for band, (vctrl, f) in enumerate(resampled):
        gains = measure.kvco(vctrl, f)
        for point, value in zip(vctrl, f):
            rows.append(f"{band},{point:.4f},{value / 1e9:.5f},{np.interp(point, centres, gains) / 1e9:.5f}")
    (Path(run_dir) / "kvco.csv").write_text("\n".join(rows) + "\n")

    return {
        "fmin_ghz": resampled[0][1][0] / 1e9,
        "fmax_ghz": resampled[-1][1][-1] / 1e9,
        "band_overlap_mhz": measure.band_overlap(resampled) / 1e6,
        "divider_error_pct": max(divider.values()),
        "power_4g_mw": power_at(power, TARGET) * 1e3,
        "units_4g": units_4g(tables, unit_count, vdd),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS) + sorted(CROSSINGS))
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, "vco", args.run_dir, {**CORNERS, **CROSSINGS})

    def work():
        try:
            unit_count = units.read(units.netlist_path(corner))
        except NetlistError as error:
            raise SimulationError(f"ring_stage units: {error}") from error
        return figures_from(*run(corner, run_dir), corner.vdd, run_dir, unit_count)

    return print_figures("vco", corner, work)


if __name__ == "__main__":
    sys.exit(main())
