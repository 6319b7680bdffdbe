"""Figures of the pump bench."""
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

pump = load_bench("pump")

CASES = Path(__file__).resolve().parent / "cases"


# tracking error

def test_tracking_error_known_offsets():
    time = np.linspace(0, 10e-9, 101)
    vctrl = np.column_stack([np.full(101, 0.2), np.full(101, 0.35)])
    vdum = vctrl + np.column_stack([np.full(101, 3e-3), np.full(101, -6e-3)])
    assert pump.tracking_errors(time, vctrl, vdum, 0) == pytest.approx([3e-3, 6e-3])


def test_tracking_error_ignores_start_and_keeps_peak():
    time = np.linspace(0, 10e-9, 101)
    vctrl = np.full((101, 1), 0.3)
    vdum = vctrl.copy()
    vdum[5, 0] += 50e-3
    vdum[60, 0] -= 4e-3
    vdum[80, 0] += 2e-3
    assert pump.tracking_errors(time, vctrl, vdum, 2e-9)[0] == pytest.approx(4e-3)


def test_tracking_error_worst_in_either_column():
    time = np.linspace(0, 1e-9, 11)
    small = np.full(11, 1e-3)
    large = np.full(11, 7e-3)
    for first, second in ((small, large), (large, small)):
        vdum = np.column_stack([first, second])
        assert np.max(pump.tracking_errors(time, np.zeros((11, 2)), vdum, 0)) == pytest.approx(7e-3)


def test_tracking_error_garbled():
    time = np.linspace(0, 1e-9, 11)
    good = np.zeros((11, 2))
    with pytest.raises(ValueError):
        pump.tracking_errors(time, good, np.zeros((11, 3)), 0)
    with pytest.raises(ValueError):
        pump.tracking_errors(time, good, np.full((11, 2), np.nan), 0)
    with pytest.raises(ValueError):
        pump.tracking_errors(time[::-1], good, good, 0)
    with pytest.raises(ValueError):
        pump.tracking_errors(time, good, good, 2e-9)


# pump currents

def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(51e-6, 49e-6) == pytest.approx(4.0)
    assert pump.mismatch_pct(49e-6, 51e-6) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        pump.mismatch_pct(50e-6, 0)
    with pytest.raises(ValueError):
        pump.mismatch_pct(float("nan"), 50e-6)


def test_trim_steps_linear_law():
    currents = (34 + np.arange(32)) * 1e-6
    steps = pump.trim_steps_pct(currents)
    assert steps[0] == pytest.approx(100 / 34)
    assert steps[-1] == pytest.approx(100 / 64)
    assert len(steps) == 31


def test_trim_steps_garbled():
    with pytest.raises(ValueError):
        pump.trim_steps_pct([50e-6])
    with pytest.raises(ValueError):
        pump.trim_steps_pct([50e-6, -1e-6])
    with pytest.raises(ValueError):
        pump.trim_steps_pct([50e-6, np.inf])


def test_read_currents_from_case():
    run_dir = CASES / "pump_trim"
    trim, down, time, preset = pump.read_currents(run_dir)
    assert trim[0] == pytest.approx(34e-6, rel=1e-3)
    assert trim[16] == pytest.approx(50e-6, rel=1e-3)
    assert trim[31] == pytest.approx(65e-6, rel=1e-3)
    assert down == pytest.approx(49e-6, rel=1e-3)
    assert preset[-1] == pytest.approx(0.35)


def test_read_currents_missing_or_garbled(tmp_path):
    with pytest.raises(pump.SimulationError):
        pump.read_currents(tmp_path)
    (tmp_path / "pump_trim.txt").write_text("0 1e-6\n1e-9 2e-6\n")
    with pytest.raises(pump.SimulationError):
        pump.read_currents(tmp_path)


# settling

def test_settle_time_last_exit():
    time = np.arange(10) * 1e-9
    signal = np.array([0.0, 0.2, 0.34, 0.36, 0.2, 0.349, 0.351, 0.35, 0.35, 0.35])
    assert pump.settle_time(time, signal, 0.35, 5e-3) == pytest.approx(5e-9)


def test_settle_time_never_and_always():
    time = np.arange(5) * 1e-9
    assert pump.settle_time(time, np.full(5, 0.2), 0.35, 5e-3) == float("inf")
    assert pump.settle_time(time, np.full(5, 0.35), 0.35, 5e-3) == 0
    with pytest.raises(ValueError):
        pump.settle_time(time, np.full(4, 0.35), 0.35, 5e-3)


# stimulus

def test_pulses_lead_by_turns():
    up, down = pump.pulse_waves(0.7)
    up_rises = [t for (t, v), (_, last) in zip(up[1:], up[:-1]) if v == 0.7 and last == 0]
    down_rises = [t for (t, v), (_, last) in zip(down[1:], down[:-1]) if v == 0.7 and last == 0]
    lead = np.array(down_rises) - np.array(up_rises)
    assert len(lead) == pump.CYCLES
    assert lead[0] == pytest.approx(pump.LEAD)
    assert lead[1] == pytest.approx(-pump.LEAD)
    assert np.all(np.diff([t for t, _ in up]) >= 0)
