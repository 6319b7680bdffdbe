#!/usr/bin/env python3
"""Model bench: block fits at the corner, then the behavioural loop with datring_ctrl from reset release."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import model, ring_fit  # noqa: E402
from datring.blocks import pfd_timing, pump_currents  # noqa: E402,F401
from datring.model_run import (START_CYCLES, T_REF, WINDOW_EDGE, _settled, bridge_models,  # noqa: E402,F401
                               compile_ring, fit_blocks, pfd_pump_lines, run_model, timed)
from datring.spice import SimulationError, bench_main  # noqa: E402
from datring.tables import RATIOS  # noqa: E402

# check runs between the grid's bands and control voltages
CHECK_BANDS = (4, 12)
FIT_ERROR_LIMIT = 1.0

# KVCO_STEP either side of each locked point gives the ring's own Kvco
KVCO_STEP = 20e-3


def check_points(corner, preset):
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    return [(band, vctrl) for band in CHECK_BANDS for vctrl in ((low + preset) / 2, (preset + high) / 2)]


def ring_check(corner, run_dir, preset, ring):
    """Direct transistor runs at bands and voltages between the grid's."""
    points = timed(check_points(corner, preset), ring)
    runs = ring_fit.ring_runs(corner, run_dir, "check", points)
    return [(band, vctrl, run[0]) for (band, vctrl, _), run in zip(points, runs)]


def kvco_check(corner, run_dir, ring, runs):
    """The loaded ring KVCO_STEP either side of each ratio's locked point, on the band picked.

    Returns the ring's Kvco in Hz/V by ratio.
    """
    points = []
    for ratio in RATIOS:
        vlock = runs[ratio]["vctrl_mv"] / 1e3
        points += [(runs[ratio]["band"], vlock + side * KVCO_STEP) for side in (-1, 1)]
    found = ring_fit.ring_runs(corner, run_dir, "kvco", timed(points, ring))
    pairs = [(vctrl, run[0]) for (_, vctrl), run in zip(points, found)]
    return {ratio: model.circuit_kvco(pairs[2 * k], pairs[2 * k + 1]) for k, ratio in enumerate(RATIOS)}


def run(corner, run_dir):
    run_dir = Path(run_dir)
    blocks = fit_blocks(corner, run_dir)
    check = ring_check(corner, run_dir, blocks["preset"], blocks["ring"])
    fit_error = model.fit_error_pct(blocks["ring"], check)
    if abs(fit_error) > FIT_ERROR_LIMIT:
        raise SimulationError(f"the ring fit misses a direct run by {fit_error:.2f}%")

    osdi = compile_ring(run_dir)
    runs = {ratio: run_model(corner, run_dir, blocks, ratio, osdi) for ratio in RATIOS}
    circuit = kvco_check(corner, run_dir, blocks["ring"], runs)
    for ratio in RATIOS:
        runs[ratio]["kvco_circuit_ghz_per_v"] = 1e-9 * circuit[ratio]

    # per-ratio table in the run folder
    names = list(runs[RATIOS[0]])
    rows = ["ratio," + ",".join(names)]
    rows += [f"{ratio}," + ",".join(f"{runs[ratio][name]:.6g}" for name in names) for ratio in RATIOS]
    (run_dir / "model_runs.csv").write_text("\n".join(rows) + "\n")

    figures = {"lock_time_us": max(r["lock_time_us"] for r in runs.values()),
               "bandwidth_min_mhz": min(r["bandwidth_mhz"] for r in runs.values()),
               "bandwidth_max_mhz": max(r["bandwidth_mhz"] for r in runs.values()),
               "phase_margin_deg": min(r["phase_margin_deg"] for r in runs.values()),
               "window_margin_mv": min(r["window_margin_mv"] for r in runs.values()),
               "cal_fail_runs": sum(r["cal_fail"] for r in runs.values())}
    figures["kvco_error_pct"] = model.kvco_error_pct([runs[ratio]["kvco_ghz_per_v"] for ratio in RATIOS],
                                                     [runs[ratio]["kvco_circuit_ghz_per_v"] for ratio in RATIOS])
    for ratio, result in runs.items():
        for name in ("lock_time_us", "band", "trim", "vctrl_mv", "bandwidth_mhz", "phase_margin_deg",
                     "kvco_ghz_per_v", "kvco_circuit_ghz_per_v"):
            figures[f"n{ratio}_{name}"] = result[name]
    figures.update({"ring_fit_error_pct": abs(fit_error),
                    "preset_mv": 1e3 * blocks["preset"],
                    "bias_start_ns": 1e9 * blocks["bias_start"],
                    "preset_settle_ns": 1e9 * blocks["preset_settle"],
                    "start_margin_ns": 1e9 * (START_CYCLES * T_REF - max(blocks["bias_start"], blocks["preset_settle"])),
                    "pfd_delay_ps": 1e12 * blocks["pfd_delay"],
                    "pfd_reset_ps": 1e12 * blocks["pfd_width"],
                    "divider_delay_ps": 1e12 * blocks["fb_delay"]})
    return figures


def main():
    return bench_main("model", __doc__, run)


if __name__ == "__main__":
    sys.exit(main())
