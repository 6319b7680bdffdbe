"""Figures of the pump bench."""
from pathlib import Path

import re

import numpy as np
import pytest
from bench_module import load_bench
from datring.spice import Corner

pump = load_bench("pump")

CASES = Path(__file__).resolve().parent / "cases"
UA = 1e-6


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
    trim, down, time, preset = pump.read_currents(run_dir, [pump.TRIM_NOMINAL])
    assert trim[0] == pytest.approx(34e-6, rel=1e-3)
    assert trim[16] == pytest.approx(50e-6, rel=1e-3)
    assert trim[31] == pytest.approx(65e-6, rel=1e-3)
    assert down == {16: pytest.approx(49e-6, rel=1e-3)}
    assert preset[-1] == pytest.approx(0.35)


def write_trim_run(folder, up, down, step=0.25e-9):
    """pump_trim.txt with up[k] in step k and then -down[j] in each dn step, preset at 0.35 V."""
    levels = list(up) + [-current for current in down]
    time = np.arange(0, pump.START + len(levels) * pump.TRIM_STEP + step / 2, step)
    index = np.floor((time - pump.START) / pump.TRIM_STEP).astype(int)
    current = np.where(index >= 0, np.take(levels, np.clip(index, 0, len(levels) - 1)), 0.0)
    rows = np.column_stack([time, current, time, np.full(time.size, 0.35)])
    np.savetxt(folder / "pump_trim.txt", rows)


def test_read_currents_dn_at_each_code(tmp_path):
    up = (34 + np.arange(32)) * UA
    write_trim_run(tmp_path, up, [33 * UA, 49 * UA, 68 * UA])
    trim, down, _, _ = pump.read_currents(tmp_path, [0, 16, 31])
    assert trim == pytest.approx(up, rel=1e-9)
    assert down == {0: pytest.approx(33 * UA), 16: pytest.approx(49 * UA), 31: pytest.approx(68 * UA)}
    # the steps belong to the codes in the order given
    _, swapped, _, _ = pump.read_currents(tmp_path, [31, 16, 0])
    assert swapped[31] == pytest.approx(33 * UA)
    assert swapped[0] == pytest.approx(68 * UA)


def test_read_currents_missing_or_garbled(tmp_path):
    with pytest.raises(pump.SimulationError):
        pump.read_currents(tmp_path, [16])
    (tmp_path / "pump_trim.txt").write_text("0 1e-6\n1e-9 2e-6\n")
    with pytest.raises(pump.SimulationError):
        pump.read_currents(tmp_path, [16])


def test_read_currents_missing_dn_step(tmp_path):
    write_trim_run(tmp_path, (34 + np.arange(32)) * UA, [49 * UA, 33 * UA])
    with pytest.raises(pump.SimulationError):
        pump.read_currents(tmp_path, [16, 0, 31])


def test_read_currents_repeated_code(tmp_path):
    write_trim_run(tmp_path, (34 + np.arange(32)) * UA, [49 * UA, 49 * UA])
    with pytest.raises(ValueError):
        pump.read_currents(tmp_path, [16, 16])
    with pytest.raises(ValueError):
        pump.read_currents(tmp_path, [])


# codes from the controller's table

def test_table_codes_lowest_and_highest():
    assert pump.table_codes([11, 7, 0, 24, 3, 16]) == (0, 24)
    assert pump.table_codes([5]) == (5, 5)
    assert pump.table_codes(np.array([9, 2, 30])) == (2, 30)


@pytest.mark.parametrize("codes", [[], [3, 32], [-1, 5], [2.5, 4], [True, 4], ["7"]])
def test_table_codes_garbled(codes):
    with pytest.raises(ValueError):
        pump.table_codes(codes)


def test_table_codes_from_committed_table():
    low, high = pump.table_codes(pump.read_trim_table())
    assert 0 <= low <= high < pump.TRIM_CODES


def test_run_codes_once_each():
    assert pump.run_codes(0, 24) == [0, 16, 24]
    assert pump.run_codes(16, 24) == [16, 24]
    assert pump.run_codes(5, 5) == [5, 16]
    assert pump.run_codes(20, 30) == [16, 20, 30]


# dn against up at one code

def test_dn_up_ratio_known():
    assert pump.dn_up_ratio(50 * UA, 45 * UA) == pytest.approx(0.9)
    assert pump.dn_up_ratio(45 * UA, 50 * UA) == pytest.approx(50 / 45)


def test_dn_up_ratio_garbled():
    for up, down in ((50 * UA, -45 * UA), (-50 * UA, 45 * UA), (0, 45 * UA), (float("nan"), 45 * UA)):
        with pytest.raises(ValueError):
            pump.dn_up_ratio(up, down)


# worst tracking over the codes

def test_worst_code_either_order():
    errors = {0: 3e-3, 16: 7e-3, 24: 5e-3}
    assert pump.worst_code(errors) == (16, pytest.approx(7e-3))
    assert pump.worst_code(dict(reversed(list(errors.items())))) == (16, pytest.approx(7e-3))
    assert pump.worst_code({0: 9e-3, 24: 2e-3}) == (0, pytest.approx(9e-3))
    assert pump.worst_code({24: 2e-3, 0: 9e-3}) == (0, pytest.approx(9e-3))


def test_worst_code_garbled():
    for errors in ({}, {0: float("nan"), 16: 1e-3}, {0: -8e-3, 16: 1e-3}):
        with pytest.raises(ValueError):
            pump.worst_code(errors)


# decks

HAND = Corner("tt", "tt", 0.7, 25, header="header.sp", netlist="cells.sp")


def trim_levels(deck, suffix=""):
    """Code at the middle of every step of the trim sources vt0..vt4 in a deck."""
    waves = {}
    for bit in range(5):
        match = re.search(rf"^vt{bit}{suffix} \S+ 0 (?:pwl\((.*)\)|(\S+))$", deck, re.MULTILINE)
        assert match, f"no source vt{bit}{suffix}"
        if match.group(2) is not None:
            waves[bit] = ([0.0, 1.0], [float(match.group(2))] * 2)
        else:
            values = [float(value) for value in match.group(1).split()]
            waves[bit] = (values[0::2], values[1::2])
    return waves


def code_at(waves, time, vdd=0.7):
    return sum((np.interp(time, *waves[bit]) > vdd / 2) << bit for bit in range(5))


def test_trim_deck_steps_through_codes():
    deck = pump.trim_deck(HAND, None, [0, 16, 24])
    waves = trim_levels(deck)
    middles = pump.START + (np.arange(35) + 0.5) * pump.TRIM_STEP
    codes = [code_at(waves, time) for time in middles]
    assert codes == list(range(32)) + [0, 16, 24]
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    assert stop >= pump.START + 35 * pump.TRIM_STEP


def test_wave_deck_copies_per_code():
    deck = pump.wave_deck(HAND, None, [3, 16, 29])
    for index, code in enumerate((3, 16, 29)):
        assert code_at(trim_levels(deck, f"_{index}"), 0.0) == code
    pumps = re.findall(r"^xcp(\d+) .* (t0_\d) t1_\d t2_\d t3_\d t4_\d charge_pump$", deck, re.MULTILINE)
    assert [int(k) for k, _ in pumps] == list(range(15))
    assert [trim for _, trim in pumps] == ["t0_0"] * 5 + ["t0_1"] * 5 + ["t0_2"] * 5
    written = re.search(r"^wrdata pump_wave.txt (.*)$", deck, re.MULTILINE).group(1).split()
    assert written[:2] == ["v(vctrl0)", "v(vdum0)"] and len(written) == 30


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
