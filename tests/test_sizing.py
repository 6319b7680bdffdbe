"""Conjugate-gradient steps, fin projection, penalties and netlist copies of the ring sizing."""
import math

import numpy as np
import pytest
from bench_module import ROOT, load_script

from datring import sizing
from datring.netlist import NetlistError

size = load_script("size")

# known quadratic q = c + b'x + x'Bx/2
B = np.array([[4.0, 1.0], [1.0, 3.0]])
b = np.array([-1.0, -2.0])


def gradient(x):
    return b + B @ x


def q(x):
    return 0.5 + b @ x + 0.5 * x @ B @ x


# Algorithm 1 on the quadratic

def test_first_step_known_answer():
    x0 = np.array([2.0, 1.0])
    g0 = gradient(x0)  # (8, 3)
    s0 = -g0
    t = sizing.step_length(s0, g0, s0 @ B @ s0)
    # s'g = -73, s'Bs = 4*64 + 2*24 + 27 = 331
    assert t == pytest.approx(73 / 331)
    x1 = x0 + t * s0
    # the line minimum: the new gradient is normal to the direction
    assert gradient(x1) @ s0 == pytest.approx(0, abs=1e-12)


def test_two_steps_reach_the_minimum_with_conjugate_directions():
    x = np.array([2.0, 1.0])
    g = gradient(x)
    s = -g
    directions = []
    for _ in range(2):
        t = sizing.step_length(s, g, s @ B @ s)
        x = x + t * s
        g_new = gradient(x)
        directions.append(s)
        s = sizing.next_direction(g_new, g, s)
        g = g_new
    assert directions[1] @ B @ directions[0] == pytest.approx(0, abs=1e-12)
    assert x == pytest.approx(np.linalg.solve(B, -b), abs=1e-12)


def test_norm_ratio_known_answer():
    g0, g1, s0 = np.array([8.0, 3.0]), np.array([1.0, -2.0]), np.array([-8.0, -3.0])
    # g1'(g1 - g0) = -7 + 10 = 3, s0'(g1 - g0) = 56 + 15 = 71
    assert sizing.norm_ratio(g1, g0, s0) == pytest.approx(3 / 71)
    assert sizing.next_direction(g1, g0, s0) == pytest.approx(-g1 + 3 / 71 * s0)


def test_negative_ratio_restarts_on_steepest_descent():
    g0, g1, s0 = np.array([1.0, 0.0]), np.array([0.2, 0.1]), np.array([-1.0, 0.0])
    assert sizing.norm_ratio(g1, g0, s0) < 0
    assert sizing.next_direction(g1, g0, s0) == pytest.approx(-g1)


def test_curvature_from_line_samples_of_the_quadratic():
    x0 = np.array([2.0, 1.0])
    s = -gradient(x0)
    samples = [(t, q(x0 + t * s)) for t in (0.1, 0.3)]
    assert sizing.curvature_from_line(q(x0), s @ gradient(x0), samples) == pytest.approx(s @ B @ s)


def test_step_needs_positive_curvature():
    for curvature in (0.0, -1.0, math.nan):
        with pytest.raises(sizing.SizingError):
            sizing.step_length(np.ones(2), np.ones(2), curvature)


# the projected integer step

def test_projected_step_on_the_quadratic():
    # from (2, 1) the exact step lands at (0.236, 0.338), which whole units make (0, 0)
    x0 = np.array([2, 1])
    g0 = gradient(x0)
    t = sizing.step_length(-g0, g0, g0 @ B @ g0)
    assert list(sizing.project(x0 - t * g0, [0, 0], [5, 5])) == [0, 0]
    # scaled by 10 the same step gives (2.36, 3.38) -> (2, 3)
    assert list(sizing.project(10 * (x0 - t * g0), [0, 0], [50, 50])) == [2, 3]


def test_projection_holds_the_bounds():
    assert list(sizing.project([7.6, -3.2], [1, 1], [4, 4])) == [4, 1]
    assert list(sizing.project([2.6, 3.4], [1, 1], [4, 4])) == [3, 3]
    with pytest.raises(sizing.SizingError):
        sizing.project([math.nan, 1], [1, 1], [4, 4])


# objective and penalties

GOALS = sizing.Goals(target_hz=4e9, tolerance=0.02, power_start_w=500e-6, units_max=28, fine_min=0.3,
                     coverage_min_hz=4.4e9, sigma_budget_ps=0.4)


def good(**changes):
    found = {"power_4g": 400e-6, "units_4g": 25.0, "fine": 0.35, "f15_top": 4.6e9, "sigma_ps": 0.38}
    found.update(changes)
    return found


def test_objective_is_power_when_all_is_met():
    assert sizing.objective(good(), GOALS) == pytest.approx(0.8)
    assert sizing.met(good(), GOALS)


def test_penalty_of_one_tolerance_on_each_constraint():
    assert sizing.objective(good(units_4g=28.56), GOALS) == pytest.approx(1.8)
    assert sizing.objective(good(fine=0.294), GOALS) == pytest.approx(1.8)
    assert sizing.objective(good(f15_top=4.312e9), GOALS) == pytest.approx(1.8)
    assert sizing.objective(good(sigma_ps=0.408), GOALS) == pytest.approx(1.8)
    # the good side of each hinge costs nothing
    assert sizing.objective(good(units_4g=20, fine=0.5, f15_top=6e9, sigma_ps=0.2), GOALS) == pytest.approx(0.8)
    assert not sizing.met(good(fine=0.294), GOALS)


def test_units_and_power_at_the_target():
    # 3.5 GHz on 24 units at 350 uW: 4 GHz needs 27.43 units and 400 uW
    units, power = sizing.at_target(3.5e9, 350e-6, 24, 4e9)
    assert units == pytest.approx(24 * 4 / 3.5)
    assert power == pytest.approx(400e-6)
    with pytest.raises(sizing.SizingError):
        sizing.at_target(0.0, 350e-6, 24, 4e9)


def test_spacing_sigma_scales_with_the_root_of_the_units():
    assert sizing.spacing_sigma(19, 0.4, 19) == pytest.approx(0.4)
    assert sizing.spacing_sigma(76, 0.4, 19) == pytest.approx(0.2)
    with pytest.raises(sizing.SizingError):
        sizing.spacing_sigma(0, 0.4, 19)


def test_missing_or_garbled_figures_fail():
    found = good()
    del found["fine"]
    with pytest.raises(sizing.SizingError):
        sizing.objective(found, GOALS)
    with pytest.raises(sizing.SizingError):
        sizing.objective(good(sigma_ps=math.nan), GOALS)
    with pytest.raises(sizing.SizingError):
        sizing.objective(good(power_4g=-1.0), GOALS)


# the corner sweep

def test_worst_corner_in_both_orders():
    first = {"tt": 4.1e9, "ss_hot": 3.5e9, "ff_cold": 4.6e9, "ss_cold": 3.6e9, "ff_hot": 3.9e9}
    for frequencies in (first, dict(reversed(list(first.items())))):
        worst, band, ratio = size.worst_of(frequencies)
        assert worst == "ss_hot"
        # 3.5 GHz at 24 units: 4 GHz is nearest 27.4 units, band 14
        assert band == 14
        assert ratio == pytest.approx(4.6 / 3.5)


def test_sweep_missing_or_garbled_fails():
    with pytest.raises(sizing.SizingError):
        size.worst_of({"tt": 4e9, "ss_hot": 3.5e9})
    with pytest.raises(sizing.SizingError):
        size.worst_of({"tt": 4e9, "ss_hot": math.nan, "ff_cold": 4.6e9})
    with pytest.raises(sizing.SizingError):
        size.worst_of({})


# netlist copies

def netlist():
    return (ROOT / "build" / "xschem" / "ring_stage.spice").read_text()


def test_resize_changes_only_the_sized_devices():
    text = netlist()
    assert list(size.start_sizes(text)) == [36, 3]
    copy = sizing.resize(text, {"core_fins": 20, "starve_fins": 2})
    assert list(size.start_sizes(copy)) == [20, 2]
    changed = [(old, new) for old, new in zip(text.splitlines(), copy.splitlines()) if old != new]
    assert len(changed) == 16 + 4 * (13 + 2 * 15)
    for line in copy.splitlines():
        name = line.split()[0] if line.split() else ""
        if "keep" in name.lower():
            assert "nfin=1" in line
        if name in ("Nxp1", "Nxn2"):
            assert "nfin=3" in line


def test_resize_rejects_a_garbled_netlist():
    text = netlist()
    with pytest.raises(NetlistError):
        sizing.resize(text.replace("Ncpa[2]", "Xcpa[2]"), {"core_fins": 20})
    with pytest.raises(NetlistError):
        sizing.resize("* empty\n", {"starve_fins": 2})
    with pytest.raises(sizing.SizingError):
        sizing.resize(text, {"core_fins": 2.5})
    with pytest.raises(sizing.SizingError):
        sizing.resize(text, {"length": 2})
    with pytest.raises(sizing.SizingError):
        size.start_sizes(text.replace("Ncpa[2] outn inp rpa vdd pmos_lvt l=20n nfin=36",
                                      "Ncpa[2] outn inp rpa vdd pmos_lvt l=20n nfin=35"))


# one step of the search on whole fins

def test_search_step_on_a_known_quadratic():
    # q in step units u = (core / 2, starve): its minimum lies at core 26.6 fins
    def quadratic(point):
        u = np.asarray(point, float) / size.STEP
        return (u[0] - 13.3) ** 2 + 4 * (u[1] - 2) ** 2 + 1

    search = size.Search(None, 14, 1.3, None, None)
    evaluated = []

    def evaluate(points, kind, iteration):
        for point in points:
            evaluated.append((kind, tuple(int(v) for v in point)))
            search.cache[tuple(int(v) for v in point)] = (quadratic(point), None)
        return [quadratic(point) for point in points]

    search.evaluate = evaluate
    x = np.array([24, 2])
    evaluate([x], "start", 0)
    g = np.array([-2.6, 0.0])
    # line points one and two steps along s, then t* = 1.3 steps, 26.6 fins, rounded to 27
    value, best = search.line_step(x, g, -g, 1)
    assert evaluated[1:] == [("line", (26, 2)), ("line", (28, 2)), ("step", (27, 2))]
    assert best == (27, 2)
    assert value == pytest.approx(1.04)
    # from the minimum's neighbour no line point descends the other way
    assert search.line_step(np.array([26, 2]), np.array([2.0, 0.0]), np.array([-2.0, 0.0]), 2) is None


def test_units_check_picks_the_band_nearest_4_ghz(monkeypatch, tmp_path):
    corner = size.CORNERS["ff_cold"]

    def fake_runs(scale):
        def runs(corner, run_dir, name, points, snapshot=None, temp=None):
            return [(scale * (13 + band),) for band, _, _ in points]
        return runs

    # 0.2 GHz a unit: 4 GHz at 20 units, band 7
    monkeypatch.setattr(size.ring_fit, "ring_runs", fake_runs(0.2e9))
    band, frequencies = size.units_check(corner, {"core_fins": 22, "starve_fins": 2}, tmp_path)
    assert band == 7
    assert frequencies[7] == pytest.approx(4e9)
    # 4 GHz below band 4 leaves the check's range and fails
    monkeypatch.setattr(size.ring_fit, "ring_runs", fake_runs(0.3e9))
    with pytest.raises(size.SimulationError):
        size.units_check(corner, {"core_fins": 22, "starve_fins": 2}, tmp_path)
