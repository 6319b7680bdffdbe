"""Figures of the crossing bench on made-up band tables."""
import numpy as np
import pytest
from bench_module import load_bench

from datring import units

crossing = load_bench("crossing_span")

SHARE = {"bottom": 0.9, "middle": 1.0, "top": 1.1}


def binary_count(always_on=13):
    weights = {(bit, True): 2 ** bit for bit in range(4)}
    return units.UnitCount({"rn": units.Rail("rn", always_on, dict(weights)),
                            "rp": units.Rail("rp", always_on + 1, dict(weights))})


def power_law(band, place, scale=1.5e8):
    return scale * (13 + band) ** 1.1 * SHARE[place]


def table(scale=1.5e8):
    return {(band, place): power_law(band, place, scale) for band, place in crossing.POINTS}


# overlap

def test_overlap_known_answer():
    # 1.1 * 13^1.1 over 0.9 * 14^1.1 at 0/1, and the same with 20 and 21 at 7/8
    expected = 100 * (1.1 / 0.9 * (13 / 14) ** 1.1 - 1)
    assert expected == pytest.approx(12.655, abs=1e-3)
    assert crossing.overlap_pct(table()) == pytest.approx(expected)


def test_gap_is_negative():
    points = {(0, "top"): 3.0e9, (1, "bottom"): 3.2e9}
    assert crossing.overlap_pct(points, pairs=((0, 1),)) == pytest.approx(-6.25)


@pytest.mark.parametrize("pairs", [((0, 1), (7, 8)), ((7, 8), (0, 1))])
def test_worst_pair_in_both_orders(pairs):
    points = {(0, "top"): 3.3e9, (1, "bottom"): 3.0e9, (7, "top"): 4.1e9, (8, "bottom"): 4.0e9}
    assert crossing.overlap_pct(points, pairs) == pytest.approx(2.5)
    points[(1, "bottom")] = 3.25e9
    assert crossing.overlap_pct(points, pairs) == pytest.approx(100 * 0.05 / 3.25)


def test_overlap_needs_adjacent_bands_and_both_points():
    with pytest.raises(ValueError):
        crossing.overlap_pct(table(), pairs=((0, 2),))
    points = table()
    del points[(8, "bottom")]
    with pytest.raises(ValueError):
        crossing.overlap_pct(points)


# mid-window curve and units

def test_mid_curve_is_exact_on_a_power_law_in_units():
    count = binary_count()
    knots = {band: power_law(band, "middle") for band in crossing.MID_KNOTS}
    curve = crossing.mid_curve(knots, count)
    for band in (3, 7, 12):
        assert curve[band] == pytest.approx(power_law(band, "middle"), rel=1e-9)


def test_mid_curve_needs_two_rising_knots():
    count = binary_count()
    with pytest.raises(ValueError):
        crossing.mid_curve({0: 2e9}, count)
    with pytest.raises(ValueError):
        crossing.mid_curve({0: 2e9, 8: 4e9, 15: 6e9}, count)
    with pytest.raises(ValueError):
        crossing.mid_curve({0: 6e9, 15: 2e9}, count)


# figures of one crossing

def test_crossing_figures_known_answer():
    figures = crossing.crossing_figures(table(), binary_count())
    assert figures["fmin_ghz"] == pytest.approx(1.5e8 * 13 ** 1.1 * 0.9 / 1e9)
    assert figures["fmin_ghz"] == pytest.approx(2.268, abs=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(1.5e8 * 28 ** 1.1 * 1.1 / 1e9)
    # band 7 runs at 4.048 GHz at mid-window and band 6 at 3.825 GHz, and the n rail
    # has the fewer always-on units
    assert figures["band_4g"] == 7
    assert figures["units_4g"] == 20


def test_half_speed_table_moves_the_band():
    figures = crossing.crossing_figures(table(scale=0.75e8), binary_count())
    assert figures["band_4g"] == 15
    assert figures["units_4g"] == 28
    assert figures["fmin_ghz"] == pytest.approx(1.134, abs=1e-3)


def test_units_follow_the_netlist_count():
    figures = crossing.crossing_figures(table(), binary_count(always_on=10))
    assert figures["units_4g"] == 17


def test_swapped_band_order_fails():
    points = table()
    points[(0, "bottom")], points[(1, "bottom")] = points[(1, "bottom")], points[(0, "bottom")]
    with pytest.raises(ValueError):
        crossing.crossing_figures(points, binary_count())


def test_band_falling_with_vctrl_fails():
    points = table()
    points[(8, "middle")] = 0.5 * points[(8, "bottom")]
    with pytest.raises(ValueError):
        crossing.crossing_figures(points, binary_count())


@pytest.mark.parametrize("garble", ["missing", "nan", "empty", "unknown"])
def test_garbled_table_fails(garble):
    points = table()
    if garble == "missing":
        del points[(15, "top")]
    elif garble == "nan":
        points[(7, "top")] = np.nan
    elif garble == "empty":
        points = {}
    else:
        points[(16, "top")] = 9e9
    with pytest.raises(ValueError):
        crossing.crossing_figures(points, binary_count())


# corners

def test_crossing_corners_are_written_by_hand():
    cold = crossing.crossing_corner("ss_cold", "/run/cells.spice")
    lines = cold.header_lines()
    assert lines[0].endswith("7nm_SS.pm")
    assert ".temp -40" in lines and ".param vdd=0.665" in lines
    assert ".param res_scale=0.8" in lines and ".param cap_scale=0.8" in lines
    assert ".param wire_scale=1" in lines
    assert cold.netlist_lines() == [".include /run/cells.spice"]
    hot = crossing.crossing_corner("ff_hot").header_lines()
    assert hot[0].endswith("7nm_FF.pm")
    assert ".temp 125" in hot and ".param res_scale=1.2" in hot and ".param cap_scale=1.2" in hot


def test_runs_hold_their_periods_at_the_expected_speed():
    for name in crossing.NAMES:
        for band in (0, 15):
            for place in crossing.PLACES:
                lowest = crossing.SPEED[name] * crossing.PLACE_SPEED[place] * crossing.ring_fit.slow_guess(band)
                length = crossing.run_length(name, band, place)
                assert (length - crossing.ring_fit.RING_START) * lowest == pytest.approx(crossing.ring_fit.HELD_PERIODS)
    assert crossing.run_length("ff_hot", 0, "bottom") > crossing.run_length("ss_cold", 0, "bottom")
    assert crossing.run_length("ss_cold", 0, "bottom") > crossing.run_length("ss_cold", 0, "middle")
    assert crossing.run_length("ss_cold", 0, "middle") > crossing.run_length("ss_cold", 0, "top")


def test_run_lengths_fit_the_frequencies_seen():
    # band 0 bottom and band 15 top at both crossings, this bench's run on cd2aaf9
    seen = {("ss_cold", 0, "bottom"): 2.347e9, ("ss_cold", 15, "top"): 6.949e9,
            ("ff_hot", 0, "bottom"): 1.197e9, ("ff_hot", 15, "top"): 4.660e9}
    for (name, band, place), frequency in seen.items():
        held = (crossing.run_length(name, band, place) - crossing.ring_fit.RING_START) * frequency
        assert crossing.ring_fit.HELD_PERIODS * 1.1 < held < crossing.ring_fit.HELD_PERIODS * 1.6


def test_run_points_sit_on_the_window():
    assert crossing.control_voltage("bottom", 0.665) == pytest.approx(0.2)
    assert crossing.control_voltage("top", 0.665) == pytest.approx(0.465)
    assert crossing.control_voltage("middle", 0.665) == pytest.approx(0.3325)
