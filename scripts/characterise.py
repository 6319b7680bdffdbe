#!/usr/bin/env python3
"""Characterisation for the controller's trim table at one corner or crossing, not run in CI.

At the point it measures the preset voltage, the pump's up current at every trim code and
its dn to up ratio, the loaded ring's band curve at preset and, for every band that a count
can reach at N = 12, 14 and 16, direct ring runs over the control window. The tables go into
rtl/characterisation/ as <point>_point.csv, <point>_pump.csv, <point>_bands.csv and
<point>_ring.csv.
"""
import argparse
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import ring_fit  # noqa: E402
from datring import blocks  # noqa: E402
from datring.calibration import reachable_bands  # noqa: E402
from datring.spice import CORNERS, CROSSINGS, SimulationError, progress  # noqa: E402
from datring.tables import BANDS, F_REF, RATIOS, TRIM_CODES, WINDOW_MARGIN, characterisation_line  # noqa: E402

POINTS = {**CORNERS, **CROSSINGS}
OUTPUT = ROOT / "rtl" / "characterisation"

# A band curve value is within about 0.03% of a direct run, so a count this close to a
# whole number could fall either side. Bands reachable under such a shift get direct runs.
BOUNDARY_SHARE = 1e-3

# A cubic through six points left its slope 3 to 5% uncertain within 35 mV of the window's
# edges, where the landings lie, so two more points sit there.
EDGE_POINT = 0.035


def window_points(preset, vdd):
    """Eight control voltages over the window, preset among them, two close to each edge."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    points = [low, low + EDGE_POINT, (low + preset) / 2, preset,
              preset + (high - preset) / 3, preset + 2 * (high - preset) / 3, high - EDGE_POINT, high]
    return [round(value, 4) for value in points]


def earlier_runs(output, name, preset):
    """Direct runs already in the point's ring table, if it was measured at the same preset."""
    folder = Path(output)
    try:
        point = dict(line.split(",") for line in (folder / f"{name}_point.csv").read_text().splitlines()[2:])
        rows = (folder / f"{name}_ring.csv").read_text().splitlines()
    except (OSError, ValueError):
        return {}, 0.0
    if rows[0] != characterisation_line(name) or abs(float(point["preset_v"]) - preset) > 1e-4:
        return {}, 0.0
    found = {}
    for row in rows[2:]:
        band, vctrl, f_ghz = row.split(",")
        found[(int(band), round(float(vctrl), 4))] = 1e9 * float(f_ghz)
    return found, float(point.get("cpu_s", 0))


def run_length(band):
    return ring_fit.fit_run_length(ring_fit.TABLE_SLOW * ring_fit.slow_guess(band))


def candidates(frequencies, share=BOUNDARY_SHARE):
    """Bands reachable at some ratio with every band frequency as given or shifted by ±share."""
    found = set()
    for scale in (1 - share, 1.0, 1 + share):
        for ratio in RATIOS:
            found.update(reachable_bands([scale * value for value in frequencies], ratio, F_REF))
    return found


def characterise(name, run_dir, output=OUTPUT, resume=False):
    corner = POINTS[name]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    vdd = corner.vdd

    progress(f"{name}: preset voltage")
    preset = ring_fit.preset_voltage(corner, run_dir)
    if not WINDOW_MARGIN < preset < vdd - WINDOW_MARGIN:
        raise SimulationError(f"preset vctrl {preset:.4f} V lies outside the control window")
    preset = round(preset, 4)

    progress(f"{name}: pump currents at preset")
    pump = blocks.pump_currents(corner, run_dir, preset)
    ratio_dn = pump["icp_dn"] / pump["icp_up"][blocks.TRIM_NOMINAL]

    direct, earlier_cpu = earlier_runs(output, name, preset) if resume else ({}, 0.0)
    points = [(band, preset, run_length(band)) for band in ring_fit.KNOT_BANDS if (band, preset) not in direct]
    if points:
        progress(f"{name}: band curve knots {ring_fit.KNOT_BANDS}")
        runs = ring_fit.ring_runs(corner, run_dir, "knots", points)
        direct.update({(band, preset): run[0] for (band, _, _), run in zip(points, runs)})
    curve = ring_fit.band_curve({band: direct[(band, preset)] for band in ring_fit.KNOT_BANDS})

    def at_preset():
        return [direct.get((band, preset), curve[band]) for band in range(BANDS)]

    # A run whose operating point fails is left out, and the fit needs all but one of the grid.
    done, failed = set(), []
    while True:
        wanted = sorted(candidates(at_preset()) - done)
        if not wanted:
            break
        for band in wanted:
            grid = [v for v in window_points(preset, vdd) if (band, v) not in direct]
            if grid:
                progress(f"{name}: band {band}, {len(grid)} points over the window")
            for k, vctrl in enumerate(grid):
                try:
                    run = ring_fit.ring_runs(corner, run_dir, f"band{band}_{k}", [(band, vctrl, run_length(band))])
                except SimulationError as error:
                    failed.append(f"band {band} at {vctrl:.4f} V")
                    progress(f"{name}: band {band} at {vctrl:.4f} V failed, left out of the fit: {error}")
                    continue
                direct[(band, vctrl)] = run[0][0]
            done.add(band)

    final = at_preset()
    reach = {ratio: reachable_bands(final, ratio, F_REF) for ratio in RATIOS}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = earlier_cpu + usage.ru_utime + usage.ru_stime
    first = characterisation_line(name)

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    files = {
        "point": [first, "name,value", f"preset_v,{preset:.4f}", f"dn_up_ratio,{ratio_dn:.6f}",
                  f"cpu_s,{cpu:.0f}"],
        "pump": [first, "code,icp_up_ua"] + [f"{code},{1e6 * pump['icp_up'][code]:.5f}"
                                             for code in range(TRIM_CODES)],
        "bands": [first, "band,f_ghz,direct"] + [f"{band},{final[band] / 1e9:.6f},{int((band, preset) in direct)}"
                                                 for band in range(BANDS)],
        "ring": [first, "band,vctrl_v,f_ghz"] + [f"{band},{v:.4f},{f / 1e9:.6f}"
                                                 for (band, v), f in sorted(direct.items())],
    }
    for kind, lines in files.items():
        path = output / f"{name}_{kind}.csv"
        path.with_suffix(".new").write_text("\n".join(lines) + "\n")
    for kind in files:
        path = output / f"{name}_{kind}.csv"
        path.with_suffix(".new").replace(path)
    summary = ", ".join(f"N = {ratio}: bands {reach[ratio]}" for ratio in RATIOS)
    print(f"{name}: preset {preset:.4f} V, dn/up {ratio_dn:.4f}, {summary}, "
          f"direct bands {sorted(done)}, failed runs: {', '.join(failed) or 'none'}, "
          f"{cpu:.0f} CPU s, {time.time() - started:.0f} s wall")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("point", choices=sorted(POINTS))
    parser.add_argument("--run-dir", help="folder for the decks, build/characterisation/POINT by default")
    parser.add_argument("--output", default=OUTPUT, help="folder for the tables")
    parser.add_argument("--resume", action="store_true",
                        help="keep the ring runs already in the tables when the preset is unchanged")
    args = parser.parse_args(argv)
    run_dir = args.run_dir or ROOT / "build" / "characterisation" / args.point
    try:
        return characterise(args.point, run_dir, args.output, args.resume)
    except (SimulationError, ValueError) as error:
        print(f"error: {args.point}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
