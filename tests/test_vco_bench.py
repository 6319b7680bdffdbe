"""Known-answer tests for the vco bench's own measurements."""
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring import units

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
NS = 1e-9


vco = load_bench("vco")
SimulationError = vco.SimulationError


def binary_count(always_on=13):
    weights = {(bit, True): 2 ** bit for bit in range(4)}
    return units.UnitCount({"rn": units.Rail("rn", always_on, weights)})


# schedule

def test_schedule_alternates_and_starts_at_top():
    segments, points = vco.schedule([15, 14, 13], 0.7)
    assert [segment.rising for segment in segments] == [False, True, False]
    assert segments[-1].end - segments[-1].ramp_end > vco.RATIO / vco.guess(13)
    assert points[0][1] == pytest.approx(0.5)
    assert points[-1][1] == pytest.approx(0.2)
    times = [t for t, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_schedule_tops_sit_at_the_window_top():
    segments, points = vco.schedule([15, 14], 0.7)
    level = np.interp([segment.top for segment in segments], *zip(*points))
    assert level == pytest.approx([0.5, 0.5])


def test_band_bits_and_complement():
    segments, _ = vco.schedule([5, 4], 0.7)
    bit0 = vco.bit_points(segments, 0, 0.7, 0)
    bit0_b = vco.bit_points(segments, 0, 0.7, 1)
    bit2 = vco.bit_points(segments, 2, 0.7, 0)
    assert bit0[0][1] == 0.7 and bit0[-1][1] == 0.0
    assert bit0_b[0][1] == 0.0 and bit0_b[-1][1] == 0.7
    assert bit2 == [(0.0, 0.7)]
    assert bit0[-1][0] - bit0[-2][0] == pytest.approx(20 * PS)


# band tables

def ramp_ring(f_low, f_high, cycles=40, start=0.0):
    """Rising edges of a ring swept linearly in frequency, with vctrl swept with it."""
    edges = [start]
    for index in range(cycles):
        f = f_low + (f_high - f_low) * index / (cycles - 1)
        edges.append(edges[-1] + 1 / f)
    return np.array(edges)


STATIC = (np.linspace(0.15, 0.55, 81), 0.40 + 0.1 * np.linspace(0.15, 0.55, 81),
          0.30 - 0.1 * np.linspace(0.15, 0.55, 81))


def test_cycle_means_of_a_known_wave():
    time = np.linspace(0, 4 * NS, 4001)
    signal = 0.4 + 0.01 * np.sin(2 * np.pi * time / NS) + 0.02 * (time > 2 * NS)
    means = vco.cycle_means(time, signal, np.array([0, 1, 2, 3, 4]) * NS)
    assert means == pytest.approx([0.40, 0.40, 0.42, 0.42], abs=2e-4)


def test_static_control_inverts_both_maps():
    control = vco.static_control(STATIC, np.array([0.42, 0.45]), np.array([0.28, 0.25]))
    assert control == pytest.approx([0.2, 0.5])


def test_static_control_averages_n_and_p():
    assert vco.static_control(STATIC, np.array([0.43]), np.array([0.28]))[0] == pytest.approx(0.25)


def test_static_control_rejects_a_wrong_way_map():
    backwards = (STATIC[0], STATIC[1][::-1], STATIC[2])
    with pytest.raises(SimulationError):
        vco.static_control(backwards, np.array([0.42]), np.array([0.28]))


def test_band_cycles_read_frequency_against_vctrl():
    rises = ramp_ring(3e9, 3.6e9)
    time = np.linspace(0, rises[-1], 4000)
    control = 0.2 + 0.3 * time / rises[-1]
    vbn, vbp = 0.40 + 0.1 * control, 0.30 - 0.1 * control
    segment = vco.Segment(7, 0.0, 0.0, rises[-1], rises[-1], True)
    vctrl, f = vco.band_cycles(rises, time, vbn, vbp, STATIC, [segment])[7]
    assert f[0] == pytest.approx(3e9, rel=0.02)
    assert f[-1] == pytest.approx(3.6e9, rel=0.01)
    assert 0.2 < vctrl[0] < 0.23
    assert np.all(np.diff(vctrl) > 0)
    assert vctrl[-1] == pytest.approx(0.5, abs=0.01)


def test_band_cycles_fail_without_cycles():
    segment = vco.Segment(0, 0.0, 0.0, 1 * NS, 1 * NS, True)
    time = np.linspace(0, NS, 10)
    with pytest.raises(SimulationError):
        vco.band_cycles(np.array([0.1, 0.4]) * NS, time, np.full(10, 0.43), np.full(10, 0.27), STATIC,
                        [segment])


def test_resample_is_exact_on_a_line():
    vctrl = np.linspace(0.2, 0.5, 12)
    f = 4e9 + 1.5e9 * (vctrl - 0.35)
    grid = np.linspace(0.2, 0.5, 7)
    assert vco.resample(vctrl, f, grid) == pytest.approx(4e9 + 1.5e9 * (grid - 0.35))


def test_resample_rejects_too_few_cycles():
    with pytest.raises(ValueError):
        vco.resample([0.2, 0.3, 0.4], [1e9, 2e9, 3e9], [0.3])


# divider error

def test_fb_periods_count_sixteen_cycles():
    rises = np.arange(200) * 250 * PS
    fb = rises[[10, 26, 42, 58, 74]] + 40 * PS
    periods = vco.fb_periods(rises, fb, 1)
    assert len(periods) == 3
    assert [error for _, _, error in periods] == pytest.approx([0, 0, 0], abs=1e-9)


def test_fb_periods_catch_a_miscount():
    rises = np.arange(200) * 250 * PS
    fb = rises[[10, 26, 43, 59]] + 40 * PS
    errors = [error for _, _, error in vco.fb_periods(rises, fb, 0)]
    assert errors == pytest.approx([0, 100 / 17, 0])


def test_fb_periods_drop_an_fb_edge_after_the_last_ring_edge():
    rises = np.arange(100) * 250 * PS
    fb = np.append(rises[[10, 26, 43]] + 40 * PS, rises[-1] + 40 * PS)
    periods = vco.fb_periods(rises, fb, 0)
    assert len(periods) == 2
    assert [error for _, _, error in periods] == pytest.approx([0, 100 / 17])


def test_fb_periods_need_two_edges_after_skip():
    rises = np.arange(100) * 250 * PS
    with pytest.raises(SimulationError):
        vco.fb_periods(rises, rises[[10, 26, 42]], 2)


def test_top_errors_pick_the_period_at_each_top():
    segments = [vco.Segment(15, 0, 1 * NS, 2 * NS, 2.1 * NS, False),
                vco.Segment(14, 2.1 * NS, 2.5 * NS, 3.5 * NS, 3.6 * NS, True)]
    periods = [(0.5 * NS, 1.5 * NS, 1.0), (1.5 * NS, 3.0 * NS, 2.0), (3.0 * NS, 4.0 * NS, 3.0)]
    assert vco.top_errors(periods, segments) == {15: 1.0, 14: 3.0}


def test_top_errors_fail_when_a_top_is_not_covered():
    segments = [vco.Segment(15, 0, 0.2 * NS, 2 * NS, 2.1 * NS, False)]
    with pytest.raises(SimulationError):
        vco.top_errors([(0.5 * NS, 1.5 * NS, 0.0)], segments)


@pytest.mark.parametrize("errors", [{0: 0.2, 1: 3.0}, {0: 3.0, 1: 0.2}])
def test_worst_divider_error_in_both_orders(errors, tmp_path):
    grid = np.linspace(0.2, 0.5, 8)
    tables = {band: (grid, 2.4e9 * (1 + band / 10) * (1 + 0.4 * (grid - 0.35))) for band in range(16)}
    power = [(3e9, 1e-3), (5e9, 2e-3)]
    figures = vco.figures_from(tables, errors, power, 0.7, tmp_path, binary_count())
    assert figures["divider_error_pct"] == pytest.approx(3.0)
    assert figures["power_4g_mw"] == pytest.approx(1.5)
    assert (tmp_path / "kvco.csv").read_text().count("\n") == 1 + 16 * vco.GRID_POINTS


def test_figures_fail_on_a_missing_band(tmp_path):
    grid = np.linspace(0.2, 0.5, 8)
    tables = {band: (grid, 1e9 * (band + 1) + grid) for band in range(15)}
    with pytest.raises(SimulationError):
        vco.figures_from(tables, {0: 0.0}, [(3e9, 1e-3), (5e9, 2e-3)], 0.7, tmp_path, binary_count())


def test_units_4g_known_answer():
    # mid-window f of band b is 2.5 + 0.25 b GHz, so band 6 runs at 4 GHz
    grid = np.linspace(0.2, 0.5, 8)
    tables = {band: (grid, (2.5e9 + 0.25e9 * band) * (1 + grid - 0.35)) for band in range(16)}
    assert vco.units_4g(tables, binary_count(), 0.7) == 19
    assert vco.units_4g(tables, binary_count(always_on=10), 0.7) == 16
    # at half speed band 15 is nearest
    half = {band: (grid, f / 2) for band, (grid, f) in tables.items()}
    assert vco.units_4g(half, binary_count(), 0.7) == 28


def test_units_4g_reads_the_middle_of_the_window():
    # band 5 holds 4 GHz at mid-window and band 6 only at the top
    grid = np.linspace(0.2, 0.5, 8)
    tables = {band: (grid, (2.5e9 + 0.3e9 * band) * (1 + 2 * (grid - 0.35))) for band in range(16)}
    assert vco.units_4g(tables, binary_count(), 0.7) == 18


def test_power_needs_a_bracket():
    with pytest.raises(ValueError):
        vco.power_at([(4.5e9, 1e-3), (5e9, 2e-3)], 4e9)


# tolerated operating-point warnings

ECHO_DECK = """echo deck
v1 a 0 1
r1 a 0 1k
.control
op
echo "{line}"
echo "datring_run_complete"
.endc
.end
"""


def test_singular_warning_fails_unless_tolerated(tmp_path):
    deck = ECHO_DECK.format(line="Warning: singular matrix:  check node x")
    with pytest.raises(SimulationError):
        vco.run_deck(deck, tmp_path, "plain")
    vco.run_deck(deck, tmp_path, "tolerant", tolerate=vco.TOLERATED)


def test_errors_still_fail_when_warnings_are_tolerated(tmp_path):
    deck = ECHO_DECK.format(line="Error: singular matrix")
    with pytest.raises(SimulationError):
        vco.run_deck(deck, tmp_path, "tolerant", tolerate=vco.TOLERATED)


# operating point guesses

def test_nodesets_take_bias_and_ring_nodes_only():
    lines = [f"xvco.xs0.node{k} = {0.01 * k:.3f}" for k in range(24)] + ["vdd = 0.7", "p3 = 0.3"]
    sets = vco.nodesets("\n".join(lines))
    text = " ".join(sets)
    assert "v(xvco.xs0.node5)=0.05" in text and "v(p3)=0.3" in text
    assert "vdd" not in text
    assert all(line.startswith(".nodeset ") for line in sets)


def test_nodesets_leave_out_the_filtered_base_line():
    lines = [f"xvco.xvi.node{k} = {0.01 * k:.3f}" for k in range(24)] + ["xvco.xvi.vptf = 0.33", "xvco.xvi.vpt = 0.33"]
    text = " ".join(vco.nodesets("\n".join(lines)))
    assert "v(xvco.xvi.vpt)=0.33" in text
    assert "vptf" not in text


def test_nodesets_fail_on_a_short_operating_point():
    with pytest.raises(SimulationError):
        vco.nodesets("xbias.n1 = 0.3\np0 = 0.1")
