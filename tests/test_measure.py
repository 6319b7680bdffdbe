"""Known-answer tests for datring.measure."""
import math
from pathlib import Path

import numpy as np
import pytest

from datring import measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7
MID = VDD / 2
F_OUT = 4e9
F_REF = 250e6
PERIOD = 1 / F_OUT


def clock(rises, falls, edge=20 * PS, step=0.5 * PS, stop=None):
    """Piecewise-linear clock with ramps of `edge` starting at the given times."""
    points = [(0.0, 0.0)]
    for start, level in sorted([(t, 1) for t in rises] + [(t, 0) for t in falls]):
        points.append((start, points[-1][1]))
        points.append((start + edge, level * VDD))
    stop = stop if stop is not None else points[-1][0] + 2 * edge
    time = np.arange(0.0, stop, step)
    corners_t, corners_v = zip(*points)
    return time, np.interp(time, corners_t, corners_v)


def square(frequency=F_OUT, high=0.5, cycles=20, delay=30 * PS, edge=20 * PS, stop=None):
    """Square wave whose 50% crossings are delay + edge/2 (rise) and that plus high*period (fall)."""
    period = 1 / frequency
    rises = delay + period * np.arange(cycles)
    return clock(rises, rises + high * period, edge, stop=stop)


def spur_edges(amplitude, f_spur=F_REF, cycles=400, shift=0.0, phase=0.0, period=PERIOD):
    """Rising edges of a clock with a sinusoidal time error."""
    ideal = shift + period * np.arange(cycles)
    return ideal + amplitude * np.sin(2 * np.pi * f_spur * ideal + phase)


def phase_edges(moved=None, by=2 * PS, cycles=12, period=PERIOD, count=8):
    """Rising edges of `count` phases, optionally with one phase moved by `by`."""
    start = 100 * PS + period * np.arange(cycles)
    edges = [start + k * period / count for k in range(count)]
    if moved is not None:
        edges[moved] = edges[moved] + by
    return edges


# crossings

def test_crossings_rise_times():
    time, signal = square()
    rises = measure.crossings(time, signal, MID, "rise")
    expected = 30 * PS + 10 * PS + PERIOD * np.arange(20)
    assert rises.size == 20
    assert np.allclose(rises, expected, rtol=0, atol=1e-3 * PS)


def test_crossings_fall_times_differ_from_rise():
    time, signal = square(high=0.4)
    falls = measure.crossings(time, signal, MID, "fall")
    expected = 30 * PS + 10 * PS + 0.4 * PERIOD + PERIOD * np.arange(20)
    assert np.allclose(falls, expected, rtol=0, atol=1e-3 * PS)


def test_crossings_level_moves_edges_apart():
    time, signal = square()
    rises = measure.crossings(time, signal, 0.2 * VDD, "rise")
    falls = measure.crossings(time, signal, 0.2 * VDD, "fall")

    # low level, early rise and late fall
    assert rises[0] == pytest.approx(30 * PS + 4 * PS, abs=1e-3 * PS)
    assert falls[0] == pytest.approx(30 * PS + 0.5 * PERIOD + 16 * PS, abs=1e-3 * PS)


def test_crossings_sample_on_level():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_touching_level_is_high():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.5, 0.2, 1.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1.0, 2.375])
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([1.0])


def test_crossings_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 0.25, 1.0])
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([1 + 1 / 3])


@pytest.mark.parametrize("edge", ["rising", "up", "", None, "RISE"])
def test_crossings_unknown_edge(edge):
    time, signal = square(cycles=2)
    with pytest.raises(ValueError):
        measure.crossings(time, signal, MID, edge)


@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_garbled_input(time, signal):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.5)


def test_crossings_flat_signal():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.crossings(time, np.full(100, VDD), MID)
    with pytest.raises(ValueError):
        measure.crossings(time, np.zeros(100), MID, "fall")


def test_crossings_level_not_a_number():
    time, signal = square(cycles=2)
    with pytest.raises(ValueError):
        measure.crossings(time, signal, np.nan)


def test_crossings_only_one_kind():
    time = np.linspace(0, 1, 11)
    ramp = np.linspace(0, 1, 11)
    assert measure.crossings(time, ramp, 0.55).size == 1
    with pytest.raises(ValueError):
        measure.crossings(time, ramp, 0.55, "fall")


def pulse_case():
    data = np.loadtxt(CASES / "measure_pulse_rc.csv", delimiter=",")
    assert data.shape[1] == 4 and np.array_equal(data[:, 0], data[:, 2])
    return data[:, 0], data[:, 1], data[:, 3]


def test_crossings_ngspice_pulse():
    time, source, _ = pulse_case()
    rises = measure.crossings(time, source, MID, "rise")
    falls = measure.crossings(time, source, MID, "fall")
    assert rises == pytest.approx(20 * PS + PERIOD * np.arange(6), abs=1e-3 * PS)
    assert falls == pytest.approx(120 * PS + PERIOD * np.arange(6), abs=1e-3 * PS)


def test_crossings_ngspice_rc_delay():
    # a ramp of 20 ps into 10 ps RC reaches half at t + tau*exp(-t/tau) = 2*tau
    time, _, load = pulse_case()
    first = measure.crossings(time, load, MID)[0]
    assert first == pytest.approx(10 * PS + 18.4141 * PS, abs=0.01 * PS)


# edges_from_columns and mean_period

def test_edges_from_columns():
    time, first = square(delay=30 * PS, stop=6e-9)
    _, second = square(delay=80 * PS, stop=6e-9)
    edges = measure.edges_from_columns(time, np.column_stack([first, second]), MID)
    assert len(edges) == 2
    assert edges[0][0] == pytest.approx(40 * PS, abs=1e-3 * PS)
    assert edges[1][0] == pytest.approx(90 * PS, abs=1e-3 * PS)


def test_edges_from_columns_garbled():
    time, signal = square(cycles=2)
    with pytest.raises(ValueError):
        measure.edges_from_columns(time, signal, MID)
    with pytest.raises(ValueError):
        measure.edges_from_columns(time, np.empty((time.size, 0)), MID)
    with pytest.raises(ValueError):
        measure.edges_from_columns(time, np.column_stack([signal, np.zeros_like(signal)]), MID)


def test_mean_period():
    assert measure.mean_period([1.0, 3.0, 4.0, 7.0]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.mean_period([1.0])
    with pytest.raises(ValueError):
        measure.mean_period([1.0, 3.0, 2.0])


# frequency

@pytest.mark.parametrize("f", [3.0e9, 3.5e9, 4.0e9])
def test_frequency_known(f):
    time, signal = square(frequency=f)
    assert measure.frequency(time, signal, MID) == pytest.approx(f, rel=1e-9)


def test_frequency_skip_settling():
    # four slow cycles, then fast ones
    slow = 30 * PS + 2 * PERIOD * np.arange(4)
    fast = slow[-1] + 2 * PERIOD + PERIOD * np.arange(10)
    rises = np.concatenate([slow, fast])
    time, signal = clock(rises, rises + 0.4 * PERIOD)
    assert measure.frequency(time, signal, MID, skip=4) == pytest.approx(F_OUT, rel=1e-9)
    assert measure.frequency(time, signal, MID) < 0.8 * F_OUT


def test_frequency_needs_two_periods():
    time, signal = square(cycles=3)
    assert measure.frequency(time, signal, MID) == pytest.approx(F_OUT, rel=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, MID, skip=1)
    with pytest.raises(ValueError):
        measure.frequency(time, signal, MID, skip=5)


@pytest.mark.parametrize("skip", [-1, 1.5, "2", None])
def test_frequency_bad_skip(skip):
    time, signal = square()
    with pytest.raises(ValueError):
        measure.frequency(time, signal, MID, skip=skip)


def test_frequency_flat_or_garbled():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.frequency(time, np.full(100, 0.1), MID)
    with pytest.raises(ValueError):
        measure.frequency([], [], MID)
    time, signal = square()
    signal[50] = np.nan
    with pytest.raises(ValueError):
        measure.frequency(time, signal, MID)


# duty_cycle

def test_duty_cycle_known():
    time, signal = square(high=0.4)
    assert measure.duty_cycle(time, signal, MID) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_ngspice_pulse():
    time, source, _ = pulse_case()
    assert measure.frequency(time, source, MID) == pytest.approx(F_OUT, rel=1e-9)
    assert measure.duty_cycle(time, source, MID) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_inverted_is_complement():
    time, signal = square(high=0.4)
    assert measure.duty_cycle(time, VDD - signal, MID) == pytest.approx(60.0, abs=1e-6)


def test_duty_cycle_starts_high():
    # high from the first sample
    rises = 100 * PS + PERIOD * np.arange(10)
    time, signal = clock(rises, np.concatenate([[10 * PS], rises + 0.45 * PERIOD]))
    signal[time < 10 * PS] = VDD
    assert measure.duty_cycle(time, signal, MID) == pytest.approx(45.0, abs=1e-6)


def test_duty_cycle_whole_periods_only():
    # a last rise with no fall after it must not count
    rises = 30 * PS + PERIOD * np.arange(6)
    time, signal = clock(rises, rises[:-1] + 0.3 * PERIOD, stop=rises[-1] + 0.9 * PERIOD)
    assert measure.duty_cycle(time, signal, MID) == pytest.approx(30.0, abs=1e-6)


def test_duty_cycle_needs_a_period():
    time, signal = clock([30 * PS], [100 * PS])
    with pytest.raises(ValueError):
        measure.duty_cycle(time, signal, MID)
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, np.full(100, VDD), MID)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, np.zeros(99), MID)


# phase_offsets

REF = 1 / F_REF * np.arange(20)


@pytest.mark.parametrize("shift", [30 * PS, -30 * PS, 0.4 / F_REF, -0.4 / F_REF])
def test_phase_offsets_sign(shift):
    offsets = measure.phase_offsets(REF, REF[2:18] + shift)
    assert offsets.size == 16
    assert np.allclose(offsets, shift, rtol=0, atol=1e-6 * PS)


def test_phase_offsets_nearest_ref_edge():
    # 0.6 of a period late is 0.4 early on the next edge
    offsets = measure.phase_offsets(REF, REF[2:5] + 0.6 / F_REF)
    assert np.allclose(offsets, -0.4 / F_REF, rtol=0, atol=1e-6 * PS)


def test_phase_offsets_drops_far_edges():
    fb = np.concatenate([REF[3:6] + 50 * PS, REF[-1] + [0.3 / F_REF, 0.8 / F_REF, 3 / F_REF]])
    offsets = measure.phase_offsets(REF, fb)
    assert offsets == pytest.approx([50 * PS] * 3 + [0.3 / F_REF], abs=1e-6 * PS)


def test_phase_offsets_garbled():
    with pytest.raises(ValueError):
        measure.phase_offsets([], REF)
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, [])
    with pytest.raises(ValueError):
        measure.phase_offsets(REF[:1], REF)
    with pytest.raises(ValueError):
        measure.phase_offsets(np.where(REF == REF[4], np.nan, REF), REF)
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, REF[::-1])
    with pytest.raises(ValueError):
        measure.phase_offsets(REF, REF[-1] + [1e-6, 2e-6])


# cycle_slips

# release half a period before ref edge 2, stop half a period after ref edge 17
SLIP_START = REF[2] - 0.5 / F_REF
SLIP_STOP = REF[17] + 0.5 / F_REF


def test_cycle_slips_clean_trace():
    # fb wanders within a third of a period, one edge near each ref edge
    fb = REF[1:19] + 0.3 / F_REF * np.sin(np.arange(18))
    assert measure.cycle_slips(REF, fb, SLIP_START, SLIP_STOP) == 0


def test_cycle_slips_missing_fb_edge():
    fb = np.delete(REF[1:19] + 40 * PS, 7)
    assert measure.cycle_slips(REF, fb, SLIP_START, SLIP_STOP) == 1


def test_cycle_slips_extra_fb_edge():
    fb = np.sort(np.append(REF[1:19] + 40 * PS, REF[9] + 0.45 / F_REF))
    assert measure.cycle_slips(REF, fb, SLIP_START, SLIP_STOP) == 1


def test_cycle_slips_drifting_fb_loses_one_period():
    # fb drifts late by 1.05 periods over 16 periods, so one window holds no edge
    fb = REF[2:18] + 0.3 / F_REF + np.linspace(0, 1.05 / F_REF, 16)
    fb = fb[fb < SLIP_STOP]
    assert measure.cycle_slips(REF, fb, SLIP_START, SLIP_STOP) == 1


def test_cycle_slips_edges_outside_do_not_count():
    # fb edges before release and after the stop are left out, whatever their number
    fb = np.concatenate([REF[:2] + 0.1 / F_REF, REF[2:18] + 20 * PS, REF[18:] + 0.1 / F_REF])
    assert measure.cycle_slips(REF, fb, SLIP_START, SLIP_STOP) == 0


def test_cycle_slips_garbled():
    fb = REF[1:19] + 40 * PS
    for ref, edges in (([], fb), (REF, []), (REF[:1], fb), (REF, fb[::-1]),
                       (np.where(REF == REF[4], np.nan, REF), fb), (REF, np.append(fb, np.inf))):
        with pytest.raises(ValueError):
            measure.cycle_slips(ref, edges, SLIP_START, SLIP_STOP)
    for start, stop in ((SLIP_STOP, SLIP_START), (SLIP_START, SLIP_START), (np.nan, SLIP_STOP),
                        (SLIP_START, "end"), (REF[2] - 0.1 / F_REF, SLIP_STOP),
                        (SLIP_START, REF[17] + 0.1 / F_REF), (REF[-1] + 1.0, REF[-1] + 2.0)):
        with pytest.raises(ValueError):
            measure.cycle_slips(REF, fb, start, stop)


# wander

def test_wander_last_only():
    offsets = np.array([5.0, 0.0, 0.0, 1.0, 3.0, 2.0]) * PS
    assert measure.wander(offsets, 3) == pytest.approx(2 * PS)
    assert measure.wander(offsets, 6) == pytest.approx(5 * PS)


def test_wander_peak_late():
    offsets = np.array([1.0, 1.5, 1.0, -2.0, 3.0, 1.0]) * PS
    assert measure.wander(offsets, 3) == pytest.approx(5 * PS)
    assert measure.wander(offsets[::-1], 3) == pytest.approx(0.5 * PS)


def test_wander_garbled():
    offsets = np.array([1.0, 2.0, 3.0]) * PS
    with pytest.raises(ValueError):
        measure.wander(offsets, 4)
    with pytest.raises(ValueError):
        measure.wander(offsets, 1)
    with pytest.raises(ValueError):
        measure.wander(offsets, 2.5)
    with pytest.raises(ValueError):
        measure.wander([], 2)
    with pytest.raises(ValueError):
        measure.wander([1.0, np.nan, 2.0], 2)


# hold shift

def test_hold_shift_ramp():
    # 0.3 ps a cycle: the window means lie 16 cycles apart, 4.8 ps
    offsets = 0.3 * PS * np.arange(40)
    assert measure.hold_shift(offsets, 16) == pytest.approx(4.8 * PS)
    assert measure.hold_shift(-offsets, 16) == pytest.approx(4.8 * PS)


def test_hold_shift_settled_decay():
    # -40 ps decaying by a fifth a cycle is below 0.1 ps after 27 cycles
    offsets = -0.77 * PS - 40 * PS * 0.8 ** np.arange(72)
    assert measure.hold_shift(offsets, 16) < 0.05 * PS
    # the same decay caught 8 cycles after its start still shifts by more than 1 ps
    assert measure.hold_shift(offsets[:40], 16) > 1 * PS


def test_hold_shift_windows_in_both_orders():
    # last window 2 ps above the one before, then below it
    offsets = np.concatenate([np.zeros(5), np.full(16, 1.0), np.full(16, 3.0)]) * PS
    assert measure.hold_shift(offsets, 16) == pytest.approx(2 * PS)
    flipped = np.concatenate([np.zeros(5), np.full(16, 3.0), np.full(16, 1.0)]) * PS
    assert measure.hold_shift(flipped, 16) == pytest.approx(2 * PS)


def test_hold_shift_last_windows_only():
    # a large early error outside the two windows does not count
    offsets = np.concatenate([[400.0, 200.0], np.full(32, 1.0)]) * PS
    assert measure.hold_shift(offsets, 16) == pytest.approx(0.0, abs=1e-18)


def test_hold_shift_garbled():
    with pytest.raises(ValueError):
        measure.hold_shift(np.zeros(31), 16)
    with pytest.raises(ValueError):
        measure.hold_shift([], 16)
    with pytest.raises(ValueError):
        measure.hold_shift(np.append(np.zeros(31), np.nan), 16)
    with pytest.raises(ValueError):
        measure.hold_shift(np.zeros(32), 0)
    with pytest.raises(ValueError):
        measure.hold_shift(np.zeros(32), 15.5)
    with pytest.raises(ValueError):
        measure.hold_shift(np.zeros((2, 16)), 16)


# spacing_errors

def expected_spacing(moved, by=2 * PS, count=8):
    row = np.zeros(count)
    row[moved - 1] += by
    row[moved] -= by
    return row


@pytest.mark.parametrize("moved", [1, 3, 7, 0])
def test_spacing_one_phase_moved(moved):
    errors = measure.spacing_errors(phase_edges(moved), PERIOD)
    assert errors.shape == (11, 8)
    assert np.allclose(errors, expected_spacing(moved), rtol=0, atol=1e-6 * PS)


def test_spacing_moved_late_phase_wraps_to_next_cycle():
    errors = measure.spacing_errors(phase_edges(7), PERIOD)
    assert errors[0, 6] == pytest.approx(2 * PS, abs=1e-6 * PS)
    assert errors[0, 7] == pytest.approx(-2 * PS, abs=1e-6 * PS)
    assert np.allclose(errors[:, :6], 0, atol=1e-6 * PS)


def test_spacing_worst_pair_early_and_late():
    early = measure.spacing_errors(phase_edges(1, by=-3 * PS), PERIOD)
    late = measure.spacing_errors(phase_edges(6, by=-3 * PS), PERIOD)
    assert np.argmax(np.abs(early[0])) in (0, 1)
    assert np.argmax(np.abs(late[0])) in (5, 6)
    assert early[0, 0] == pytest.approx(-3 * PS, abs=1e-6 * PS)
    assert late[0, 6] == pytest.approx(3 * PS, abs=1e-6 * PS)


def test_spacing_one_cycle_only():
    edges = phase_edges(4)
    edges[4] = edges[4].copy()
    edges[4][5] += 1 * PS
    errors = measure.spacing_errors(edges, PERIOD)
    assert errors[5, 3] == pytest.approx(3 * PS, abs=1e-6 * PS)
    assert errors[4, 3] == pytest.approx(2 * PS, abs=1e-6 * PS)


def test_spacing_shared_cycles_only():
    edges = phase_edges()
    edges[5] = edges[5][1:]
    edges[2] = edges[2][:-2]
    errors = measure.spacing_errors(edges, PERIOD)
    assert errors.shape == (9, 8)
    assert np.allclose(errors, 0, atol=1e-6 * PS)


def test_spacing_wrong_period_shows():
    errors = measure.spacing_errors(phase_edges(), PERIOD * 1.08)
    assert np.allclose(errors, -0.01 * PERIOD, rtol=0, atol=1e-6 * PS)


def test_spacing_other_phase_count():
    edges = phase_edges(2, cycles=5, count=4)
    errors = measure.spacing_errors(edges, PERIOD)
    assert errors.shape == (4, 4)
    assert np.allclose(errors, expected_spacing(2, count=4), rtol=0, atol=1e-6 * PS)


def test_spacing_from_waveforms():
    # eight sampled phases, phase 3 late by 2 ps
    edges = phase_edges(3, cycles=8)
    columns = []
    for rises in edges:
        time, signal = clock(rises, rises + PERIOD / 2, stop=3.0e-9)
        columns.append(signal)
    found = measure.edges_from_columns(time, np.column_stack(columns), MID)
    errors = measure.spacing_errors(found, PERIOD)
    assert errors.shape[0] >= 6
    assert np.allclose(errors, expected_spacing(3), rtol=0, atol=1e-3 * PS)


def test_spacing_case_file():
    data = np.loadtxt(CASES / "measure_eight_phases.csv", delimiter=",", skiprows=1)
    edges = [data[data[:, 0] == k, 2] for k in range(8)]
    errors = measure.spacing_errors(edges, PERIOD)
    assert errors.shape == (4, 8)
    assert np.max(np.abs(errors)) == pytest.approx(2 * PS, abs=1e-6 * PS)
    assert np.allclose(errors, expected_spacing(5), rtol=0, atol=1e-6 * PS)


def test_spacing_garbled():
    edges = phase_edges()
    with pytest.raises(ValueError):
        measure.spacing_errors(edges[:1], PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_errors([], PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_errors(edges[:4] + [np.array([])] + edges[5:], PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_errors(edges, 0.0)
    with pytest.raises(ValueError):
        measure.spacing_errors(edges, np.nan)
    bad = list(edges)
    bad[2] = bad[2].copy()
    bad[2][3] = np.nan
    with pytest.raises(ValueError):
        measure.spacing_errors(bad, PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_errors([edges[0], edges[1] + 1e-6], PERIOD)


# reference_spur_dbc

SPUR_1PS = 20 * math.log10(math.pi * F_OUT * 1e-12)


def test_spur_known_answer():
    assert SPUR_1PS == pytest.approx(-38.0, abs=0.05)
    spur = measure.reference_spur_dbc(spur_edges(1 * PS), F_OUT, F_REF)
    assert spur == pytest.approx(SPUR_1PS, abs=0.02)


def test_spur_scales_with_amplitude():
    half = measure.reference_spur_dbc(spur_edges(0.5 * PS), F_OUT, F_REF)
    double = measure.reference_spur_dbc(spur_edges(2 * PS), F_OUT, F_REF)
    assert half == pytest.approx(SPUR_1PS - 6.02, abs=0.02)
    assert double == pytest.approx(SPUR_1PS + 6.02, abs=0.02)


@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2, math.pi])
def test_spur_any_phase_and_offset(phase):
    # a frequency offset goes into the line
    edges = spur_edges(1 * PS, phase=phase, shift=37 * PS, period=PERIOD * 1.0003)
    spur = measure.reference_spur_dbc(edges, F_OUT, F_REF)
    assert spur == pytest.approx(SPUR_1PS, abs=0.02)


def test_spur_other_frequency_is_not_counted():
    edges = spur_edges(1 * PS, f_spur=F_REF / 2)
    assert measure.reference_spur_dbc(edges, F_OUT, F_REF) < -80
    assert measure.reference_spur_dbc(edges, F_OUT, F_REF / 2) == pytest.approx(SPUR_1PS, abs=0.02)


def test_spur_partial_period_ignored():
    # 2.5 reference periods, the spur on the last half only
    edges = spur_edges(0.0, cycles=41)
    edges[32:] += 3 * PS
    clean = spur_edges(1 * PS, cycles=40)
    assert measure.reference_spur_dbc(edges, F_OUT, F_REF) < -80
    assert measure.reference_spur_dbc(clean, F_OUT, F_REF) == pytest.approx(SPUR_1PS, abs=0.02)


def test_spur_from_waveform():
    rises = spur_edges(1 * PS, cycles=130, shift=30 * PS)
    time, signal = clock(rises, rises + PERIOD / 2)
    edges = measure.crossings(time, signal, MID)
    assert measure.reference_spur_dbc(edges, F_OUT, F_REF) == pytest.approx(SPUR_1PS, abs=0.02)


def test_spur_with_random_jitter():
    # fixed seed, 0.2 ps rms on every edge
    noise = np.random.default_rng(7).normal(0.0, 0.2 * PS, 400)
    edges = spur_edges(1 * PS) + noise
    assert measure.reference_spur_dbc(edges, F_OUT, F_REF) == pytest.approx(SPUR_1PS, abs=0.5)


def test_spur_garbled():
    edges = spur_edges(1 * PS)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges[:31], F_OUT, F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc([], F_OUT, F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(np.where(edges == edges[9], np.nan, edges), F_OUT, F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges[::-1], F_OUT, F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, F_OUT, F_OUT / 2)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, 0.0, F_REF)
    with pytest.raises(ValueError):
        measure.reference_spur_dbc(edges, F_OUT, -F_REF)


# band_overlap

VCTRL = np.linspace(0.1, 0.6, 6)


def band(low, high):
    return VCTRL, np.linspace(low, high, VCTRL.size)


def test_band_overlap_known():
    tables = [band(3.0e9, 3.6e9), band(3.5e9, 4.1e9), band(4.0e9, 4.6e9)]
    assert measure.band_overlap(tables) == pytest.approx(100e6)


def test_band_overlap_gap_first_and_last():
    gap_first = [band(3.0e9, 3.45e9), band(3.5e9, 4.1e9), band(4.0e9, 4.6e9)]
    gap_last = [band(3.0e9, 3.6e9), band(3.5e9, 4.1e9), band(4.15e9, 4.6e9)]
    assert measure.band_overlap(gap_first) == pytest.approx(-50e6)
    assert measure.band_overlap(gap_last) == pytest.approx(-50e6)


def test_band_overlap_smallest_first_and_last():
    small_first = [band(3.0e9, 3.52e9), band(3.5e9, 4.1e9), band(4.0e9, 4.6e9)]
    small_last = [band(3.0e9, 3.6e9), band(3.5e9, 4.1e9), band(4.08e9, 4.6e9)]
    assert measure.band_overlap(small_first) == pytest.approx(20e6)
    assert measure.band_overlap(small_last) == pytest.approx(20e6)


def test_band_overlap_any_direction():
    tables = [band(3.0e9, 3.6e9), band(3.5e9, 4.1e9), band(4.08e9, 4.6e9)]

    # bands falling with code
    assert measure.band_overlap(tables[::-1]) == pytest.approx(20e6)

    # rows high to low vctrl
    flipped = [(vctrl[::-1], f[::-1]) for vctrl, f in tables]
    assert measure.band_overlap(flipped) == pytest.approx(20e6)


def test_band_overlap_range_from_own_table():
    # top of band 0 in its middle row
    bumped = (VCTRL, np.array([3.0, 3.2, 3.4, 3.62, 3.62, 3.62]) * 1e9)
    tables = [bumped, band(3.5e9, 4.1e9)]
    assert measure.band_overlap(tables) == pytest.approx(120e6)


def test_band_overlap_case_file():
    data = np.loadtxt(CASES / "measure_bands.csv", delimiter=",", skiprows=1)
    tables = [(data[data[:, 0] == k, 1], data[data[:, 0] == k, 2]) for k in range(3)]
    assert measure.band_overlap(tables) == pytest.approx(-40e6)


def test_band_overlap_garbled():
    good = band(3.0e9, 3.6e9)
    with pytest.raises(ValueError):
        measure.band_overlap([good])
    with pytest.raises(ValueError):
        measure.band_overlap([])
    with pytest.raises(ValueError):
        measure.band_overlap([good, (VCTRL, np.array([3.5, 3.7, 3.6, 3.8, 3.9, 4.0]) * 1e9)])
    with pytest.raises(ValueError):
        measure.band_overlap([good, (VCTRL, np.full(VCTRL.size, 3.5e9))])
    with pytest.raises(ValueError):
        measure.band_overlap([good, (VCTRL[:-1], good[1])])
    with pytest.raises(ValueError):
        measure.band_overlap([good, (VCTRL, np.where(VCTRL > 0.3, np.nan, 3.5e9))])
    with pytest.raises(ValueError):
        measure.band_overlap([good, ([], [])])
    with pytest.raises(ValueError):
        measure.band_overlap([good, (np.zeros(VCTRL.size), good[1])])
    with pytest.raises(ValueError):
        measure.band_overlap([good, VCTRL])


# divider_error_pct

def test_divider_error_known():
    assert measure.divider_error_pct(4.0e9, 250.25e6, 16) == pytest.approx(0.1, rel=1e-9)
    assert measure.divider_error_pct(4.0e9, 249.75e6, 16) == pytest.approx(0.1, rel=1e-9)
    assert measure.divider_error_pct(3.5e9, 250e6, 14) == pytest.approx(0.0, abs=1e-12)


def test_divider_error_wrong_ratio():
    assert measure.divider_error_pct(4.0e9, 250e6, 8) == pytest.approx(50.0)
    assert measure.divider_error_pct(3.0e9, 250e6, 14) == pytest.approx(100 * 0.5 / 3.0)


@pytest.mark.parametrize("args", [
    (0.0, 250e6, 16), (4e9, 0.0, 16), (np.nan, 250e6, 16), (4e9, np.inf, 16),
    (4e9, 250e6, 0), (4e9, 250e6, 12.5), (4e9, 250e6, -12), (None, 250e6, 16),
])
def test_divider_error_garbled(args):
    with pytest.raises(ValueError):
        measure.divider_error_pct(*args)


# kvco

def test_kvco_linear():
    vctrl = np.array([0.1, 0.2, 0.35, 0.5])
    gain = measure.kvco(vctrl, 3.0e9 + 2.0e9 * vctrl)
    assert gain.shape == (3,)
    assert np.allclose(gain, 2.0e9, rtol=1e-9)


def test_kvco_at_midpoints():
    vctrl = np.array([0.1, 0.2, 0.4, 0.5])
    gain = measure.kvco(vctrl, 3.0e9 + 4.0e9 * vctrl ** 2)
    assert np.allclose(measure.midpoints(vctrl), [0.15, 0.3, 0.45])
    assert np.allclose(gain, 8.0e9 * measure.midpoints(vctrl), rtol=1e-9)


def test_kvco_sign():
    vctrl = np.array([0.1, 0.2, 0.3])
    assert np.all(measure.kvco(vctrl, 4.0e9 - 1.0e9 * vctrl) < 0)


def test_kvco_garbled():
    with pytest.raises(ValueError):
        measure.kvco([0.1, 0.2, 0.3], [3e9, 3.1e9])
    with pytest.raises(ValueError):
        measure.kvco([0.1], [3e9])
    with pytest.raises(ValueError):
        measure.kvco([], [])
    with pytest.raises(ValueError):
        measure.kvco([0.1, 0.3, 0.2], [3e9, 3.1e9, 3.2e9])
    with pytest.raises(ValueError):
        measure.kvco([0.1, 0.2, 0.3], [3e9, np.nan, 3.2e9])
    with pytest.raises(ValueError):
        measure.midpoints([0.2, 0.2])
