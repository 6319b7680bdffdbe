#!/usr/bin/env python3
"""Temperature bench: the ring at -40 and 125 °C for the drift rule, and the temperature check with its far-end model run."""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure, model, ring_fit  # noqa: E402
from datring.blocks import pump_average  # noqa: E402
from datring.model_run import (NDIV_CODES, T_REF, WINDOW_EDGE, compile_ring, fit_blocks,  # noqa: E402
                               run_model, timed)
from datring.spice import SimulationError, bench_main  # noqa: E402
from datring.tables import F_REF, INDEX_STRIDE, RATIOS, TableError, read_trim_table  # noqa: E402

# Temperature ends. Band 8 is where the band search starts, and the 4 GHz band at tt. It
# runs at each window edge, KEPT inside each (the vctrl_window row's margin) and at
# mid-window, and bands 0 and 1 at mid-window. A run at the other end is timed for
# TEMPERATURE_SLOW of the fit's frequency at the corner, since the ring drifts by under
# 10% over the range.
TEMPERATURES = (-40.0, 125.0)
DRIFT_BAND = 8
STEP_BANDS = (0, 1)
KEPT = 0.02
TEMPERATURE_SLOW = 0.85

# the far end's bypass run, and the registers it writes
FAR_RUN = 1.6e-6
ADDR_MODE = 0
ADDR_BAND = 2
ADDR_TRIM = 3
MODE_BYPASS = 2


def tuning_points(vdd):
    """DRIFT_BAND's control voltages: each window edge, KEPT inside it, and the middle."""
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return [low, low + KEPT, (low + high) / 2, high - KEPT, high]


def end_points(vdd):
    """(band, vctrl) of one temperature end: the tuning points, then STEP_BANDS at mid-window."""
    tuning = tuning_points(vdd)
    return [(DRIFT_BAND, vctrl) for vctrl in tuning] + [(band, tuning[2]) for band in STEP_BANDS]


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


def temperature_end(corner, run_dir, ring, edges, temp):
    """The loaded ring at end_points at one temperature end, in the form measure.drift_rule takes.

    edges are the (band, vctrl, f) runs of the grid's deck at the window edges. At a corner
    that sits at this end, its runs at DRIFT_BAND's window edges are the same runs, so
    they are taken from there.
    """
    name = "cold" if temp < 0 else "hot"
    points = end_points(corner.vdd)
    found = {}
    if abs(temp - corner.temp) < 1e-6:
        check_temperature((Path(run_dir) / "grid.log").read_text(), temp, len(edges))
        found = {(band, round(vctrl, 6)): f for band, vctrl, f in edges}
    missing = [point for point in points if (point[0], round(point[1], 6)) not in found]
    runs = ring_fit.ring_runs(corner, run_dir, f"temperature_{name}", timed(missing, ring, TEMPERATURE_SLOW),
                              temp=temp)
    check_temperature((Path(run_dir) / f"temperature_{name}.log").read_text(), temp, len(missing))
    found.update({(band, round(vctrl, 6)): run[0] for (band, vctrl), run in zip(missing, runs)})
    f = [found[band, round(vctrl, 6)] for band, vctrl in points]
    count = len(tuning_points(corner.vdd))
    return {"vctrl": tuning_points(corner.vdd), "f": f[:count], "band_0": f[count], "band_1": f[count + 1]}


def temperature_check(corner, blocks):
    """Window margin, bandwidth and phase margin at the far temperature end after the worst landing.

    Each end's table is the corner's scaled by DRIFT_BAND's frequency at mid-window there. For
    every ratio, calibrating end and side, the band nearest the target at the calibrating
    end is landed half a step plus one count off it, and the loop holds the target at the
    other end on that band and its trim from the controller's table. The bandwidth and
    phase margin come at the locked point clipped to the window.
    """
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    preset, ring = blocks["preset"], blocks["ring"]
    base = float(ring.frequency(DRIFT_BAND, (low + high) / 2))
    delay = T_REF / 2 + blocks["fb_delay"] + blocks["pfd_delay"]
    try:
        trims = read_trim_table()
    except TableError as error:
        raise SimulationError(str(error)) from error
    cases = []
    for ratio in RATIOS:
        target = ratio * F_REF
        for calibrate, hold in (TEMPERATURES, TEMPERATURES[::-1]):
            end = ring.scaled(blocks["drift"][calibrate] / base)
            band = min(range(16), key=lambda b: abs(math.log(float(end.frequency(b, preset)) / target)))
            for side in (-1, 1):
                vctrl, far = model.far_end(end, band, target, preset, side,
                                           blocks["drift"][hold] / blocks["drift"][calibrate], low, high)
                clipped = min(max(vctrl, low), high)
                code = trims[NDIV_CODES[ratio] * INDEX_STRIDE + band]
                icp = pump_average(blocks, code)
                fc, margin = model.loop_figures(icp, float(far.kvco(band, clipped)), ratio, delay, blocks["filter"])
                cases.append({"ratio": ratio, "calibrate": calibrate, "side": side, "band": band, "trim": code,
                              "vctrl_mv": 1e3 * vctrl,
                              "window_margin_mv": 1e3 * model.window_margin(vctrl, low, high),
                              "bandwidth_mhz": 1e-6 * fc, "phase_margin_deg": margin, "ring": far})
    return cases


def run(corner, run_dir):
    run_dir = Path(run_dir)
    blocks = fit_blocks(corner, run_dir)

    # The temperature check's drift is band 8 at mid-window, the drift rule's own, so the
    # two see one drift and no run is added for it.
    edges = blocks["grid"][-blocks["grid_runs"]:]
    ends = {temp: temperature_end(corner, run_dir, blocks["ring"], edges, temp) for temp in TEMPERATURES}
    blocks["drift"] = {temp: end["f"][2] for temp, end in ends.items()}

    cases = temperature_check(corner, blocks)
    names = [name for name in cases[0] if name != "ring"]
    rows = [",".join(names)] + [",".join(f"{case[name]:.6g}" for name in names) for case in cases]
    (run_dir / "temperature_check.csv").write_text("\n".join(rows) + "\n")

    # the worst case run at the far end, band and trim forced through bypass
    worst = min(cases, key=lambda case: case["window_margin_mv"])
    writes = [(ADDR_BAND, worst["band"]), (ADDR_TRIM, worst["trim"]), (ADDR_MODE, MODE_BYPASS)]
    far = run_model(corner, run_dir, blocks, worst["ratio"], compile_ring(run_dir), "far_end", worst["ring"],
                    writes, FAR_RUN, require_lock=False)

    figures = {"window_margin_mv": min(case["window_margin_mv"] for case in cases),
               "bandwidth_min_mhz": min(case["bandwidth_mhz"] for case in cases),
               "bandwidth_max_mhz": max(case["bandwidth_mhz"] for case in cases),
               "phase_margin_deg": min(case["phase_margin_deg"] for case in cases),
               "far_locked": int(far["locked"] == 1 and model.window_margin(
                   far["vctrl_mv"] / 1e3, WINDOW_EDGE, corner.vdd - WINDOW_EDGE) >= 0),
               "far_vctrl_mv": far["vctrl_mv"]}
    cold, hot = (ends[temp] for temp in TEMPERATURES)
    figures.update(measure.drift_rule(cold, hot, KEPT))
    figures.update({"f_mid_cold_ghz": 1e-9 * cold["f"][2], "f_mid_hot_ghz": 1e-9 * hot["f"][2]})
    return figures


def main():
    return bench_main("temperature", __doc__, run)


if __name__ == "__main__":
    sys.exit(main())
