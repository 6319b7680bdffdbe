"""crossing bench: band span, band overlap and conducting units at the two crossings."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import ring_fit  # noqa: E402
from datring import units  # noqa: E402
from datring.netlist import NetlistError  # noqa: E402
from datring.spice import (CORNERS, CROSSINGS, Corner, SimulationError, bench_corner,  # noqa: E402
                           print_figures, progress)

# The crossings pair the process and temperature ends with the passives' other end, which
# the three CI corners don't. signoff runs this bench at one corner, and the bench writes
# each crossing's models, temperature and parameters itself, with signoff's cells.
NAMES = ("ss_cold", "ff_hot")
BANDS = 16
WINDOW_EDGE = 0.2
TARGET = 4e9

# Overlap is checked at bands 0/1, where the binary step is largest against the current
# (one unit in 13), and at the carry 7/8, where every leg switches and a weight error
# shows most. The step at 14/15 is one unit in 27, the smallest, and its two runs would
# take a fifth more time.
PAIRS = ((0, 1), (7, 8))

# Mid-window frequency of every band from bands 0 and 15, as a power law in the units. In
# a first run of this bench that also ran band 8 at mid-window, the line missed band 8 by
# 0.43% at ss_cold and 0.42% at ff_hot, against band steps of 4 to 6% near 4 GHz, so the
# ninth run was dropped.
MID_KNOTS = (0, 15)

# (band, place) of each ring run, in deck order
POINTS = ((0, "bottom"), (0, "middle"), (0, "top"), (1, "bottom"), (7, "top"),
          (8, "bottom"), (15, "middle"), (15, "top"))
PLACES = ("bottom", "middle", "top")

# Lowest frequency expected in each band at a crossing, as a share of the loop bench's slow
# guess. It only sets run lengths. On the first ring ss_cold ran at 1.54 to 1.71 times the
# guess and ff_hot at 0.86 to 0.94. The wide fine range puts the window's bottom near 0.75 of
# the middle, and at 1.3 the ss_cold run of band 1 at the bottom held too few periods.
SPEED = {"ss_cold": 1.0, "ff_hot": 0.55}

# The same at the window's middle and top against its bottom. This bench's run on cd2aaf9 gave
# 1.23 to 1.27 times band 0's bottom frequency at the middle and 1.42 to 1.59 at the top, and
# with these shares every run held at least 12% more than three periods.
PLACE_SPEED = {"bottom": 1.0, "middle": 1.2, "top": 1.4}

def crossing_corner(name, netlist=None):
    """The crossing's corner with signoff's cells and a header written by hand."""
    base = CROSSINGS[name]
    return Corner(base.name, base.process, base.vdd, base.temp, base.res_scale, base.cap_scale,
                  base.wire_scale, header=None, netlist=netlist)


def control_voltage(place, vdd):
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return {"bottom": low, "middle": (low + high) / 2, "top": high}[place]


def run_length(name, band, place):
    """Short run holding three periods at the lowest frequency expected at the point."""
    return ring_fit.fit_run_length(SPEED[name] * PLACE_SPEED[place] * ring_fit.slow_guess(band))


# figures

def frequency_table(table):
    """Check a {(band, place): f} table: positive, rising with vctrl and with the band."""
    if not table:
        raise ValueError("no ring runs")
    for (band, place), value in table.items():
        if place not in PLACES or not 0 <= band < BANDS:
            raise ValueError(f"unknown point band {band} {place}")
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"band {band} at the {place}: frequency {value}")
    for band in sorted({band for band, _ in table}):
        values = [table[(band, place)] for place in PLACES if (band, place) in table]
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"band {band} does not rise with vctrl")
    for place in PLACES:
        values = [table[(band, place)] for band in range(BANDS) if (band, place) in table]
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"the frequency at the window's {place} does not rise with the band")
    return table


def point(table, band, place):
    try:
        return table[(band, place)]
    except KeyError:
        raise ValueError(f"no run of band {band} at the window's {place}") from None


def overlap_pct(table, pairs=PAIRS):
    """Smallest overlap of adjacent bands, as a share of the upper band's lowest frequency.

    The lower band's top of window less the upper band's bottom, so a gap is negative.
    """
    if not pairs:
        raise ValueError("no band pairs")
    shares = []
    for low, high in pairs:
        if high != low + 1:
            raise ValueError(f"bands {low} and {high} are not adjacent")
        bottom = point(table, high, "bottom")
        shares.append(100 * (point(table, low, "top") - bottom) / bottom)
    return min(shares)


def mid_curve(knots, unit_count, bands=BANDS):
    """Mid-window f of every band through two measured bands, a power law in the units."""
    codes = sorted(knots)
    if len(codes) != 2:
        raise ValueError(f"need two bands as knots, got {codes}")
    counts = np.array([unit_count.units(code) for code in codes], dtype=float)
    if np.any(np.diff(counts) <= 0):
        raise ValueError("the knot bands do not conduct more units with the code")
    coefficients = np.polyfit(np.log(counts), np.log([knots[code] for code in codes]), 1)
    every = np.array([unit_count.units(code) for code in range(bands)], dtype=float)
    curve = np.exp(np.polyval(coefficients, np.log(every)))
    if np.any(np.diff(curve) < 0):
        raise ValueError("the mid-window curve falls with the code")
    return {band: float(value) for band, value in enumerate(curve)}


def crossing_figures(table, unit_count, target=TARGET):
    table = frequency_table(table)
    knots = {band: point(table, band, "middle") for band in MID_KNOTS}
    band, count = units.units_at(unit_count, mid_curve(knots, unit_count), target)
    return {"fmin_ghz": point(table, 0, "bottom") / 1e9,
            "fmax_ghz": point(table, BANDS - 1, "top") / 1e9,
            "overlap_pct": overlap_pct(table),
            "band_4g": band,
            "units_4g": count}


# runs

def run_crossing(name, netlist, run_dir):
    """One deck of short ring runs at the crossing, each from its own operating point."""
    corner = crossing_corner(name, netlist)
    points = [(band, control_voltage(place, corner.vdd), run_length(name, band, place)) for band, place in POINTS]
    progress(f"crossing {name}: {len(points)} ring runs")
    runs = ring_fit.ring_runs(corner, run_dir, "crossing", points)
    table = {key: run[0] for key, run in zip(POINTS, runs)}
    for (band, place), value in table.items():
        progress(f"crossing {name}: band {band} at the {place} {value / 1e9:.4f} GHz")
    return table


def figures(corner, run_dir, names=NAMES):
    """Figures of each crossing. Only the cells come from the corner signoff runs."""
    try:
        unit_count = units.read(units.netlist_path(corner))
    except NetlistError as error:
        raise SimulationError(f"ring_stage units: {error}") from error
    found = {}
    for name in names:
        table = run_crossing(name, corner.netlist, Path(run_dir) / name)
        for key, value in crossing_figures(table, unit_count).items():
            found[f"{name}_{key}"] = value
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="by hand, with the built xschem netlists; the crossings are the same at any corner")
    parser.add_argument("--crossing", choices=NAMES, help="by hand, one crossing only")
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, "crossing", args.run_dir)
    names = (args.crossing,) if args.crossing else NAMES
    return print_figures("crossing", corner, lambda: figures(corner, run_dir, names))


if __name__ == "__main__":
    sys.exit(main())
