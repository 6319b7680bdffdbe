#!/usr/bin/env python3
"""drift bench: the loaded ring at fixed code at both temperature ends, and the fine-range rule."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from datring import measure  # noqa: E402
from datring.spice import SimulationError, bench_main  # noqa: E402

TEMPERATURES = {"cold": -40.0, "hot": 125.0}

# Band 8 is where the band search starts, and the 4 GHz band at tt.
START_BAND = 8
STEP_BANDS = (0, 1)

# the vctrl_window row's margin from each window edge
KEPT = 0.02


def tuning_points(vdd):
    """The start band's vctrl points: each window edge, KEPT inside it, and the middle."""
    low, high = loop.WINDOW_EDGE, vdd - loop.WINDOW_EDGE
    return [low, low + KEPT, (low + high) / 2, high - KEPT, high]


def run_points(vdd):
    """(band, vctrl, stop) of one temperature end, the tuning points first.

    The start band's runs are timed for its slowest expected frequency at the bottom of
    the window, and bands 0 and 1 for theirs at mid-window.
    """
    start_length = loop.fit_run_length(loop.TABLE_SLOW * loop.slow_guess(START_BAND))
    points = [(START_BAND, vctrl, start_length) for vctrl in tuning_points(vdd)]
    middle = tuning_points(vdd)[2]
    points += [(band, middle, loop.fit_run_length(loop.slow_guess(band)))
               for band in STEP_BANDS]
    return points


def analysis_temperatures(log):
    """Temperatures of every analysis in an ngspice log."""
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def check_temperature(log, temp, runs):
    """Every transient of the run must have been done at the temperature asked for."""
    found = analysis_temperatures(log)
    if len(found) < runs:
        raise SimulationError(f"the log names the temperature of {len(found)} analyses, expected {runs}")
    wrong = sorted({value for value in found if abs(value - temp) > 1e-6})
    if wrong:
        raise SimulationError(f"analyses ran at {wrong} °C, not at {temp:g} °C")


def ring_end(corner, run_dir, name, temp):
    """Frequencies of one temperature end, in the form measure.drift_rule takes."""
    points = run_points(corner.vdd)
    runs = loop.ring_runs(corner, run_dir, name, points, temp=temp)
    log = (Path(run_dir) / f"{name}.log").read_text()
    check_temperature(log, temp, len(points))
    f = [run[0] for run in runs]
    count = len(tuning_points(corner.vdd))
    return {"vctrl": [vctrl for _, vctrl, _ in points[:count]], "f": f[:count],
            "band_0": f[count], "band_1": f[count + 1]}


def drift(corner, run_dir):
    ends = {name: ring_end(corner, run_dir, name, temp) for name, temp in TEMPERATURES.items()}
    figures = measure.drift_rule(ends["cold"], ends["hot"], KEPT)
    figures.update({"f_mid_cold_ghz": 1e-9 * ends["cold"]["f"][2],
                    "f_mid_hot_ghz": 1e-9 * ends["hot"]["f"][2]})
    return figures


def main():
    return bench_main("drift", __doc__, drift)


if __name__ == "__main__":
    sys.exit(main())
