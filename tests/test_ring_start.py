"""Known-answer tests for the ring start measurement and the ring_start post script."""
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring import measure

CASES = Path(__file__).resolve().parent / "cases" / "ring_start"
PS = 1e-12
NS = 1e-9
F = 2.5e9
T = 1 / F
HYSTERESIS = 0.1

ring_start = load_bench("ring_start")


def late_sine(delay_cycles, frequency=F, stop=4 * NS, sign=1, wander=0.0, step=2 * PS):
    """p0 - p4 held at 10 mV, then a sine of 0.75 V from delay_cycles periods.

    sign -1 starts the sine downward. wander adds a 40 mV, 20 GHz wobble before the start.
    """
    time = np.arange(0.0, stop + step / 2, step)
    start = delay_cycles / frequency
    held = 0.01 + wander * np.sin(2 * np.pi * 20e9 * time)
    running = sign * 0.75 * np.sin(2 * np.pi * frequency * (time - start))
    return time, np.where(time > start, running, held)


# edges

def test_edges_count_each_crossing_once_from_the_first_swing():
    time, diff = late_sine(0.6)
    edges, directions = measure.differential_edges(time, diff, HYSTERESIS)
    # the sine's first crossing after its start is a fall, half a period in
    assert edges[0] == pytest.approx(0.6 * T + T / 2, abs=0.05 * PS)
    assert directions[0] == -1
    assert np.all(directions[1:] == -directions[:-1])
    assert np.allclose(np.diff(edges), T / 2, atol=0.05 * PS)


def test_edges_ignore_a_wobble_inside_the_hysteresis():
    time, diff = late_sine(0.6, wander=0.04)
    plain, _ = measure.differential_edges(time, late_sine(0.6)[1], HYSTERESIS)
    edges, _ = measure.differential_edges(time, diff, HYSTERESIS)
    assert edges.size == plain.size
    assert edges[0] == pytest.approx(plain[0], abs=0.05 * PS)


def test_edges_need_a_positive_hysteresis():
    time, diff = late_sine(0.6)
    with pytest.raises(ValueError):
        measure.differential_edges(time, diff, 0)


# cycles lost

@pytest.mark.parametrize("sign", [1, -1])
def test_lost_is_the_delay_in_periods_either_way_round(sign):
    # a rising-only count or a counted first swing would be half a period off one way
    time, diff = late_sine(0.6, sign=sign)
    result = measure.start_cycles_lost(time, diff, HYSTERESIS)
    assert result["lost"] == pytest.approx(0.6, abs=0.005)
    assert result["period"] == pytest.approx(T, rel=1e-4)
    assert result["spread"] < 1e-3


@pytest.mark.parametrize("delay", [0.0, 0.25, 1.3])
def test_lost_follows_the_delay(delay):
    time, diff = late_sine(delay, frequency=6e9, stop=2.5 * NS)
    result = measure.start_cycles_lost(time, diff, HYSTERESIS)
    assert result["lost"] == pytest.approx(delay, abs=0.005)
    assert 1 / result["period"] == pytest.approx(6e9, rel=1e-4)


def test_slow_first_cycles_count_as_lost():
    # the first one and a half cycles run at 1.4 T, so each of the first three half cycles
    # takes 0.2 T more than a free ring's
    time = np.arange(0.0, 4 * NS, 1 * PS)
    slow = 1.5 * 1.4 * T
    phase = np.where(time < slow, time / (1.4 * T), 1.5 + (time - slow) / T)
    diff = 0.75 * np.sin(2 * np.pi * phase)
    result = measure.start_cycles_lost(time, diff, HYSTERESIS)
    assert result["lost"] == pytest.approx(0.6, abs=0.005)


def test_too_few_edges_fail():
    time, diff = late_sine(0.6, stop=2 * NS)
    with pytest.raises(ValueError, match="edges"):
        measure.start_cycles_lost(time, diff, HYSTERESIS)


def test_a_ring_below_the_hysteresis_fails():
    time, diff = late_sine(0.6)
    with pytest.raises(ValueError, match="found 0"):
        measure.start_cycles_lost(time, diff * 0.1, HYSTERESIS)


def test_a_ring_that_keeps_speeding_up_fails():
    time = np.arange(0.0, 4 * NS, 2 * PS)
    diff = 0.75 * np.sin(2 * np.pi * F * time * (1 + 0.05 * time / (4 * NS)))
    with pytest.raises(ValueError, match="does not settle"):
        measure.start_cycles_lost(time, diff, HYSTERESIS)


# post script

def result(lost, f_free=F):
    return {"lost": lost, "f_free": f_free}


@pytest.mark.parametrize("b0, b15", [(0.7, 0.2), (0.2, 0.7)])
def test_worst_band_in_either_order(b0, b15):
    out = ring_start.figures({0: result(b0, 2.5e9), 15: result(b15, 6e9)})
    assert out["cycles_lost_max"] == 0.7
    assert out["cycles_lost_b0"] == b0
    assert out["cycles_lost_b15"] == b15
    assert out["f_free_b0_ghz"] == pytest.approx(2.5)
    assert out["f_free_b15_ghz"] == pytest.approx(6.0)


def test_a_missing_band_fails():
    with pytest.raises(ring_start.SimulationError):
        ring_start.figures({0: result(0.2)})


def test_stops_match_the_deck():
    assert ring_start.deck_stops() == list(ring_start.STOP.items())


def test_post_script_on_the_made_up_run(capsys):
    assert ring_start.main([str(CASES / "good")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cycles_lost_max"]) == pytest.approx(0.6, abs=0.005)
    assert float(printed["cycles_lost_b0"]) == pytest.approx(0.6, abs=0.005)
    assert float(printed["cycles_lost_b15"]) == pytest.approx(0.3, abs=0.005)
    assert float(printed["f_free_b0_ghz"]) == pytest.approx(2.5, rel=1e-4)
    assert float(printed["f_free_b15_ghz"]) == pytest.approx(6.0, rel=1e-4)


@pytest.mark.parametrize("case, reason", [
    ("missing", "no data file"),
    ("garbled", "unreadable"),
    ("short", "not from release"),
    ("flat", "found 0"),
    ("unsettled", "does not settle"),
])
def test_post_script_fails_without_figures(case, reason, capsys):
    assert ring_start.main([str(CASES / case)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert reason in captured.err


def test_post_script_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ring_start.main([]) == 1
    assert capsys.readouterr().out == ""
