"""The drift rule and the temperature bench's runs at the temperature ends."""
import copy
import csv
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring import measure, model
from datring.spice import Corner, SimulationError

bench = load_bench("temperature")

CASES = Path(__file__).resolve().parent / "cases" / "drift"


def known_ends():
    """The made-up case as drift_rule's cold and hot ends."""
    ends = {"cold": {"vctrl": [], "f": []}, "hot": {"vctrl": [], "f": []}}
    with open(CASES / "known.csv") as rows:
        for end, point, vctrl, f in csv.reader(line for line in rows if not line.startswith("#")):
            if point.startswith("band_"):
                ends[end][point] = float(f)
            else:
                ends[end]["vctrl"].append(float(vctrl))
                ends[end]["f"].append(float(f))
    return ends["cold"], ends["hot"]


# known answer, worked by hand from the case file:
# fine range  min(50 * 0.40 / 4.00, 50 * 0.439 / 3.75) = 5.0 (cold)
# band step   max(2.80 / 2.60 - 1, 2.65 / 2.50 - 1) = 7.6923 (cold)
# edge share  max(1.0, 0.9524, 2.0, 0.9901) = 2.0 (hot, bottom)
# drift       4.00 / 3.75 - 1 = 6.6667
# need        3.8462 + 1.5625 + 6.6667 + 2.0 = 14.0753, margin -9.0753
KNOWN = {"drift_pct": 6.666667, "fine_range_pct": 5.0, "band_step_pct": 7.692308,
         "edge_share_pct": 2.0, "rule_need_pct": 14.075321, "rule_margin_pct": -9.075321}


def test_rule_known_answer():
    figures = measure.drift_rule(*known_ends())
    assert figures == pytest.approx(KNOWN, abs=1e-5)


def test_rule_count_and_kept():
    cold, hot = known_ends()
    figures = measure.drift_rule(cold, hot, count_pct=0)
    assert figures["rule_need_pct"] == pytest.approx(KNOWN["rule_need_pct"] - 100 / 64)

    # three quarters of the margin at the edge, same slope
    figures = measure.drift_rule(cold, hot, kept=0.015)
    assert figures["edge_share_pct"] == pytest.approx(1.5)


def test_rule_ends_swapped():
    cold, hot = known_ends()
    figures = measure.drift_rule(hot, cold)
    assert figures["drift_pct"] == pytest.approx(-6.25)
    for name in ("fine_range_pct", "band_step_pct", "edge_share_pct"):
        assert figures[name] == pytest.approx(KNOWN[name], abs=1e-5)

    # the need takes the drift's magnitude, 6.25 from this side
    assert figures["rule_need_pct"] == pytest.approx(KNOWN["rule_need_pct"] - 6.666667 + 6.25, abs=1e-5)


def test_rule_worst_from_either_end():
    cold, hot = known_ends()

    # band step: the larger one moved to the hot end
    moved_cold, moved_hot = copy.deepcopy(cold), copy.deepcopy(hot)
    for name in ("band_0", "band_1"):
        moved_cold[name], moved_hot[name] = hot[name], cold[name]
    assert measure.drift_rule(moved_cold, moved_hot)["band_step_pct"] == pytest.approx(KNOWN["band_step_pct"])

    # fine range: the cold end widened past the hot one, so the hot end is now the smaller
    wide = copy.deepcopy(cold)
    wide["f"][-2:] = [4.30e9, 4.40e9]
    assert measure.drift_rule(wide, hot)["fine_range_pct"] == pytest.approx(50 * 0.439 / 3.75)

    # edge share: the steep edge moved from the hot bottom to the cold top
    steep = copy.deepcopy(cold)
    steep["f"][-2] = 4.20e9 * (1 - 0.03)
    flat = copy.deepcopy(hot)
    flat["f"][1] = 3.50e9 * 1.005
    assert measure.drift_rule(steep, flat)["edge_share_pct"] == pytest.approx(3.0)


def test_rule_margin_positive_once_range_is_wide():
    cold, hot = known_ends()
    for end in (cold, hot):
        middle = end["f"][2]
        end["f"] = [middle * (1 + share) for share in (-0.2, -0.19, 0, 0.19, 0.2)]
    figures = measure.drift_rule(cold, hot)
    assert figures["fine_range_pct"] == pytest.approx(20)
    assert figures["rule_margin_pct"] == pytest.approx(20 - (3.846154 + 1.5625 + 6.666667 + 1.25), abs=1e-5)


def garbled(change):
    cold, hot = known_ends()
    change(cold)
    return cold, hot


@pytest.mark.parametrize("change", [
    lambda end: end["f"].__setitem__(2, np.nan),
    lambda end: end["f"].__setitem__(1, end["f"][0]),
    lambda end: end["f"].reverse(),
    lambda end: end["f"].__setitem__(0, -end["f"][0]),
    lambda end: end["f"].pop(),
    lambda end: [end["f"].pop(1), end["vctrl"].pop(1)],
    lambda end: end["vctrl"].__setitem__(2, 0.30),
    lambda end: end["vctrl"].reverse(),
    lambda end: end["vctrl"].__setitem__(1, 0.27),
    lambda end: end.pop("band_1"),
    lambda end: end.__setitem__("band_1", end["band_0"]),
    lambda end: end.__setitem__("band_0", float("nan")),
    lambda end: end.__setitem__("band_0", "fast"),
])
def test_rule_garbled(change):
    with pytest.raises(ValueError):
        measure.drift_rule(*garbled(change))


def test_rule_garbled_arguments():
    cold, hot = known_ends()
    with pytest.raises(ValueError):
        measure.drift_rule(cold, None)
    with pytest.raises(ValueError):
        measure.drift_rule(cold, hot, kept=0)
    with pytest.raises(ValueError):
        measure.drift_rule(cold, hot, count_pct=-1)


# bench

def fitted_ring():
    points = [(b, v, 4e9 * (1 + 0.3 * (v - 0.35)) * 1.06 ** (b - 8)) for b in (0, 8, 15) for v in (0.2, 0.35, 0.5)]
    return model.fit_ring(points, 0.2, 0.5)


def test_end_points():
    points = bench.end_points(0.7)
    assert [band for band, _ in points] == [8, 8, 8, 8, 8, 0, 1]
    assert [vctrl for _, vctrl in points] == pytest.approx([0.2, 0.22, 0.35, 0.48, 0.5, 0.35, 0.35])
    timed = bench.timed(points, fitted_ring(), bench.TEMPERATURE_SLOW)
    assert all(stop > bench.ring_fit.RING_START for _, _, stop in timed)

    # band 0 runs slowest, so its run is the longest
    assert max(timed, key=lambda point: point[2])[0] == 0


def test_check_temperature():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 3
    bench.check_temperature(log, -40, 3)
    with pytest.raises(SimulationError):
        bench.check_temperature(log, 125, 3)
    with pytest.raises(SimulationError):
        bench.check_temperature(log, -40, 4)
    with pytest.raises(SimulationError):
        bench.check_temperature(log + "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", -40, 3)


def stopped(decks):
    def stop(text, run_dir, name, tolerate=()):
        decks.append(text)
        raise SimulationError("not run")
    return stop


def test_ring_runs_overrides_the_corner_temperature(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench.ring_fit, "run_deck", stopped(decks))
    corner = Corner("tt", "tt", 0.7, 25, netlist=str(tmp_path / "cells.spice"))
    with pytest.raises(SimulationError):
        bench.temperature_end(corner, tmp_path, fitted_ring(), [], -40)
    lines = decks[0].splitlines()
    assert lines.index(".temp 25") < lines.index(".temp -40")
    assert sum(line.startswith("tran ") for line in lines) == 7


def test_end_at_the_corner_temperature_takes_the_grid_edges(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(bench.ring_fit, "run_deck", stopped(decks))
    corner = Corner("ss_hot", "ss", 0.7, 125, netlist=str(tmp_path / "cells.spice"))
    grid = [(8, 0.2, 3.6e9), (8, 0.5, 4.4e9), (8, 0.351, 4.0e9)]
    (tmp_path / "grid.log").write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 3)
    with pytest.raises(SimulationError):
        bench.temperature_end(corner, tmp_path, fitted_ring(), grid, 125)
    assert sum(line.startswith("tran ") for line in decks[0].splitlines()) == 5

    # a grid run at another temperature is never taken
    (tmp_path / "grid.log").write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" * 3)
    with pytest.raises(SimulationError, match="not at 125"):
        bench.temperature_end(corner, tmp_path, fitted_ring(), grid, 125)
