"""Divider bench: tap_buffer into the divider at N = 12, 14 and 16."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring.measure import crossings  # noqa: E402
from datring.spice import (CORNERS, CROSSING_CASES, CROSSINGS, SimulationError, bench_corner, level,  # noqa: E402
                           measures, print_figures, read_wrdata, run_deck)

CELLS = ["tap_buffer", "tspc_div2", "div678", "pfd"]
CODES = {12: (0, 0), 14: (1, 0), 16: (0, 1)}

# The ring's top band reaches about 5.5 GHz at tt and 6.5 GHz at ff_cold, and the band
# search visits it, so every corner runs 7 GHz as well.
TOP_RATE = 7.0e9
NOMINAL = {12: 3.0e9, 14: 3.5e9, 16: 4.0e9}

# From the supply ramp the counter gives one short fb period and then counts N, since every
# start state joins the legal cycle within a few clocks. At tt every later period held the
# same count and slip edges to four digits, so the short period is dropped and the two or
# three whole periods after it are checked.
SETTLE_PERIODS = 1
CHECKED_PERIODS = 2


# measurement

def clock_counts(clock_edges, fb_edges):
    """Clock rising edges in each whole fb period, from one fb rising edge to the next."""
    clock = np.asarray(clock_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if fb.size < 2:
        raise ValueError("need two fb rising edges for one period")
    if clock.size == 0 or clock[0] > fb[0] or clock[-1] < fb[-1]:
        raise ValueError("clock edges must span the fb edges")
    counts = np.searchsorted(clock, fb[1:]) - np.searchsorted(clock, fb[:-1])
    return counts.astype(int)


def slip_distances(fb_edges, slip_rises, slip_falls, period):
    """Distance from each fb rising edge back to the last slip rise and on to the next slip fall.

    Returned in reference periods, as (lead, lag) arrays. Only fb edges with both a slip
    rise before and a slip fall after them within one period count.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    fb = np.asarray(fb_edges, dtype=float)
    rises = np.asarray(slip_rises, dtype=float)
    falls = np.asarray(slip_falls, dtype=float)
    leads, lags = [], []
    for edge in fb:
        before = rises[(rises <= edge) & (rises > edge - period)]
        after = falls[(falls > edge) & (falls < edge + period)]
        if before.size and after.size:
            leads.append((edge - before[-1]) / period)
            lags.append((after[0] - edge) / period)
    if not leads:
        raise ValueError("no fb edge has a slip edge on each side within one period")
    return np.array(leads), np.array(lags)


def ratio_slip_edges(ratio, leads, lags):
    """Mean slip edges at one ratio, in fb periods and in ring cycles before and after fb's rise."""
    leads = np.asarray(leads, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if leads.size == 0 or lags.size == 0:
        raise ValueError(f"no slip edges at N = {ratio}")
    lead, lag = float(np.mean(leads)), float(np.mean(lags))
    return {f"slip_lead_n{ratio}": lead, f"slip_lag_n{ratio}": lag,
            f"slip_lead_cycles_n{ratio}": lead * ratio, f"slip_lag_cycles_n{ratio}": lag * ratio}


def tap_mismatch(time, node, dummy_node, level, start):
    """Largest time between the crossings of the divider's node and the dummy's, after start."""
    worst = 0.0
    for edge in ("rise", "fall"):
        real = crossings(time, node, level, edge)
        dummy = crossings(time, dummy_node, level, edge)
        real, dummy = real[real > start], dummy[dummy > start]
        if real.size == 0 or real.size != dummy.size:
            raise ValueError(f"the two nodes have different {edge} edges after {start:g} s")
        worst = max(worst, float(np.max(np.abs(real - dummy))))
    return worst


# deck

def build_deck(corner, run_dir, ratio, rate):
    period = 1.0 / rate
    ndiv0, ndiv1 = CODES[ratio]
    stop = (SETTLE_PERIODS + CHECKED_PERIODS + 1.5) * ratio * period + 4 * period
    vdd = corner.vdd
    lines = [f"* divider at N = {ratio}, {rate / 1e9:g} GHz, {corner.name}"]
    lines += corner.header_lines()
    lines += corner.netlist_lines(CELLS, run_dir)
    lines += [f".include {level('divider')}", f".include {level('tap_load')}", ""]
    lines += [
        "* The divider has no reset and its dynamic nodes leave the operating point open,",
        "* so the supply ramps up from zero and the counter corrects itself.",
        f"Vdd vdd 0 pwl(0 0 200p {vdd:g})",
        f"Vdiv vdiv 0 pwl(0 0 200p {vdd:g})",
        f"Vtap vtap 0 pwl(0 0 200p {vdd:g})",
        f"Vn0 ndiv0 0 pwl(0 0 200p {vdd * ndiv0:g})",
        f"Vn1 ndiv1 0 pwl(0 0 200p {vdd * ndiv1:g})",
        "",
        "* ring-like node: ramp through a source resistance into the node capacitance",
        f"Vsrc src 0 pulse(0 {vdd:g} 300p {0.1 * period:.4g} {0.1 * period:.4g} {0.4 * period:.4g} {period:.6g})",
        "Rsrc src in {2k*res_scale}",
        "Cnode in 0 {5f*cap_scale}",
        "Xtap vdd 0 in clk tap_buffer",
        "Xdiv vdiv 0 clk ndiv0 ndiv1 fb slip divider",
        "",
        "* a second node like it with a dummy tap, which must load it the same",
        "Rdummy src in_dummy {2k*res_scale}",
        "Cdummy in_dummy 0 {5f*cap_scale}",
        "Xtap_dummy vtap 0 in_dummy clk_dummy tap_buffer",
        "Xtap_load vtap 0 clk_dummy tap_load",
        "",
        "* next stages: the pfd on fb, enabled from vdd as in lock, a logic input on slip and fb",
        "Vref ref 0 0",
        "Xpfd vdd 0 vdd ref fb up upb dn dnb pfd",
        "Cfb_logic fb 0 {1f*cap_scale}",
        "Cslip_logic slip 0 {1f*cap_scale}",
        "",
        f".tran 1p {stop:.6g} 0 2p",
        ".control",
        "run",
        "let idiv = -i(Vdiv)",
        "let itap = -i(Vtap)",
        f"meas tran divider_current avg idiv from={stop - ratio * period:.6g} to={stop:.6g}",
        f"meas tran tap_current avg itap from={stop - ratio * period:.6g} to={stop:.6g}",
        "wrdata divider_wave.txt v(in) v(fb) v(slip) v(in_dummy)",
        "echo datring_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_case(corner, run_dir, ratio, rate):
    name = f"divider_n{ratio}_{rate / 1e9:g}g".replace(".", "p")
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    output = run_deck(build_deck(corner, folder, ratio, rate), folder, name)
    time, values = read_wrdata(folder / "divider_wave.txt", 4)
    half = corner.vdd / 2
    clock = crossings(time, values[:, 0], half, "rise")
    fb = crossings(time, values[:, 1], half, "rise")
    if fb.size < SETTLE_PERIODS + CHECKED_PERIODS + 1:
        raise SimulationError(f"{name}: only {fb.size} fb edges, see {folder}")
    fb = fb[SETTLE_PERIODS:]
    counts = clock_counts(clock, fb)
    mismatch = tap_mismatch(time, values[:, 0], values[:, 3], half, fb[0])
    leads, lags = slip_distances(fb, crossings(time, values[:, 2], half, "rise"),
                                 crossings(time, values[:, 2], half, "fall"), ratio / rate)
    found = measures(output)
    if "divider_current" not in found or "tap_current" not in found:
        raise SimulationError(f"{name}: no supply currents in the log")
    return counts, leads, lags, (found["divider_current"], found["tap_current"]), mismatch


def run(corner, run_dir, top_only=False):
    cases = [] if top_only else [(ratio, rate) for ratio, rate in NOMINAL.items()]
    cases += [(ratio, TOP_RATE) for ratio in NOMINAL]
    count_error = 0
    tap_error = 0.0
    distances = []
    figures = {}
    for ratio, rate in cases:
        counts, leads, lags, currents, mismatch = run_case(corner, run_dir, ratio, rate)
        count_error = max(count_error, int(np.max(np.abs(counts - ratio))))
        tap_error = max(tap_error, mismatch)
        distances += list(leads) + list(lags)
        if rate == NOMINAL[ratio]:
            figures.update(ratio_slip_edges(ratio, leads, lags))
        if ratio == 16 and rate == NOMINAL[16]:
            figures["power_uw"] = 1e6 * currents[0] * corner.vdd
            figures["tap_power_uw"] = 1e6 * currents[1] * corner.vdd
    figures["count_error"] = count_error
    figures["tap_mismatch_ps"] = 1e12 * tap_error
    figures["slip_distance_min"] = float(np.min(distances))
    figures["slip_distance_max"] = float(np.max(distances))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    cases = {**CORNERS, **CROSSINGS, **CROSSING_CASES}
    parser.add_argument("--corner", choices=sorted(cases))
    parser.add_argument("--top-only", action="store_true", help="only the top rate")
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, "divider", args.run_dir, cases)
    return print_figures("divider", corner, lambda: run(corner, run_dir, args.top_only))


if __name__ == "__main__":
    sys.exit(main())
