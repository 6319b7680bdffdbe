"""Known-answer tests for the clock benches' own measurements."""
import re
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench
from datring.spice import SimulationError, measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12


divider = load_bench("divider")


# clock counts

def test_counts_whole_periods():
    clock = np.arange(0, 64) * 250 * PS
    fb = clock[[2, 18, 34, 50]] + 30 * PS
    assert list(divider.clock_counts(clock, fb)) == [16, 16, 16]


def test_counts_catch_a_short_period():
    clock = np.arange(0, 64) * 250 * PS
    fb = clock[[2, 18, 32, 48]] + 30 * PS
    assert list(divider.clock_counts(clock, fb)) == [16, 14, 16]


def test_counts_need_two_fb_edges():
    with pytest.raises(ValueError):
        divider.clock_counts(np.arange(10) * 1e-10, [2.5e-10])


def test_counts_need_clock_around_fb():
    with pytest.raises(ValueError):
        divider.clock_counts(np.arange(10) * 1e-10, [2.5e-10, 1.25e-9])


# slip distances

def test_slip_quarter_periods():
    period = 4000 * PS
    fb = np.array([1000, 5000, 9000]) * PS
    rises = fb - 1000 * PS
    falls = fb + 1000 * PS
    leads, lags = divider.slip_distances(fb, rises, falls, period)
    assert np.allclose(leads, 0.25)
    assert np.allclose(lags, 0.25)


def test_slip_lead_and_lag_are_not_swapped():
    period = 4000 * PS
    fb = np.array([2000, 6000]) * PS
    rises = fb - 750 * PS
    falls = fb + 1250 * PS
    leads, lags = divider.slip_distances(fb, rises, falls, period)
    assert np.allclose(leads, 0.1875)
    assert np.allclose(lags, 0.3125)


def test_slip_edges_far_away_fail():
    period = 4000 * PS
    with pytest.raises(ValueError):
        divider.slip_distances([1000 * PS], [-5000 * PS], [9000 * PS], period)


def test_slip_needs_positive_period():
    with pytest.raises(ValueError):
        divider.slip_distances([1e-9], [0.5e-9], [1.5e-9], 0)


# slip edges per ratio

def test_ratio_slip_edges_in_cycles():
    edges = divider.ratio_slip_edges(16, [0.1875, 0.1875], [0.3125, 0.3125])
    assert edges["slip_lead_n16"] == pytest.approx(0.1875)
    assert edges["slip_lag_n16"] == pytest.approx(0.3125)
    assert edges["slip_lead_cycles_n16"] == pytest.approx(3)
    assert edges["slip_lag_cycles_n16"] == pytest.approx(5)


def test_ratio_slip_edges_keep_their_sides():
    edges = divider.ratio_slip_edges(12, [0.25], [0.125])
    assert edges["slip_lead_cycles_n12"] == pytest.approx(3)
    assert edges["slip_lag_cycles_n12"] == pytest.approx(1.5)


def test_ratio_slip_edges_need_edges():
    with pytest.raises(ValueError):
        divider.ratio_slip_edges(14, [], [0.2])


# tap mismatch

def ramp_clock(time, rises, width=125 * PS, edge=20 * PS, vdd=0.7):
    signal = np.zeros_like(time)
    for start in rises:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        signal += vdd * (up - down)
    return signal


def test_tap_mismatch_known_shift():
    time = np.arange(0, 2000) * 1 * PS
    rises = np.arange(100, 1800, 250) * PS
    node = ramp_clock(time, rises)
    dummy = ramp_clock(time, rises + 0.3 * PS)
    assert divider.tap_mismatch(time, node, dummy, 0.35, 0) == pytest.approx(0.3 * PS, rel=1e-3)
    assert divider.tap_mismatch(time, dummy, node, 0.35, 0) == pytest.approx(0.3 * PS, rel=1e-3)


def test_tap_mismatch_missing_edge_fails():
    time = np.arange(0, 2000) * 1 * PS
    rises = np.arange(100, 1800, 250) * PS
    with pytest.raises(ValueError):
        divider.tap_mismatch(time, ramp_clock(time, rises), ramp_clock(time, rises[:-1]), 0.35, 0)


# phase_buffer mismatch list

def test_phase_buffer_steps_every_device():
    netlist = ROOT / "build" / "xschem" / "phase_buffer.spice"
    if not netlist.exists():
        pytest.fail("build/xschem/phase_buffer.spice is missing; run make netlists")
    devices = {line.split()[0].lower() for line in netlist.read_text().splitlines() if line.startswith("N")}
    deck = (ROOT / "benches" / "phase_buffer.sp").read_text()
    listed = re.search(r"^set devices = \((.*)\)", deck, re.MULTILINE)
    assert listed, "no device list in the phase_buffer bench"
    stepped = {name.removeprefix("n.xdut.") for name in listed.group(1).split()}
    assert stepped == devices


# phase_buffer power-down current

def pd_current_lines():
    """The bench's own lines that turn the two power-down readings into pd_current_ua."""
    deck = (ROOT / "benches" / "phase_buffer.sp").read_text()
    block = re.search(r"^let currents = vector\(2\)\n.*?^let pd_current_ua = .*?$", deck, re.MULTILINE | re.DOTALL)
    assert block, "no pd_current_ua lines in the phase_buffer bench"
    return block.group(0)


def pd_current(tmp_path, high, low):
    lines = ["* pd_current_ua from known readings", "R1 a 0 1k", "V1 a 0 0", ".control", "op"]
    lines += [f"let {name} = {value!r}" for name, value in (("pd_current_high", high), ("pd_current_low", low))
              if value is not None]
    lines += [pd_current_lines(), "print pd_current_ua", "echo datring_run_complete", ".endc", ".end"]
    output = run_deck("\n".join(lines) + "\n", tmp_path, "pd_current", timeout=60)
    return measures(output)["pd_current_ua"]


@pytest.mark.parametrize("high, low", [(-2e-6, 0.5e-6), (0.5e-6, -2e-6)])
def test_pd_current_reversed_reads_its_size(tmp_path, high, low):
    assert pd_current(tmp_path, high, low) == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("high, low", [(12e-9, 7e-9), (7e-9, 12e-9)])
def test_pd_current_larger_of_two(tmp_path, high, low):
    assert pd_current(tmp_path, high, low) == pytest.approx(0.012, rel=1e-4)


def test_pd_current_missing_reading_fails(tmp_path):
    with pytest.raises(SimulationError):
        pd_current(tmp_path, 12e-9, None)
