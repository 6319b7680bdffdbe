"""Loop model equations: ring fit, filter, loop gain, lock time, the step and Kvco comparisons, and the preset settling."""
import math

import numpy as np
import pytest
from bench_module import load_bench

from datring import model
from datring.tables import Filter

LOW, HIGH = 0.2, 0.5


def known_ring():
    c = np.array([[22.1, 0.9, -0.2], [0.12, 0.01, 0.0], [-0.02, 0.004, 0.0]])
    return model.RingFit(0.35, 0.15, 3.0, c)


def grid(ring, bands=(0, 8, 15), voltages=(LOW, 0.35, HIGH)):
    return [(b, v, float(ring.frequency(b, v))) for b in bands for v in voltages]


# ring fit

def test_fit_recovers_ring_between_points():
    ring = known_ring()
    fit = model.fit_ring(grid(ring), LOW, HIGH)
    for band, vctrl in ((4, 0.27), (12, 0.43), (15, 0.5)):
        assert fit.frequency(band, vctrl) == pytest.approx(ring.frequency(band, vctrl), rel=1e-9)


def test_kvco_is_the_slope():
    fit = model.fit_ring(grid(known_ring()), LOW, HIGH)
    for vctrl in (0.25, 0.35, 0.45, 0.55):
        step = 1e-6
        slope = (fit.frequency(8, vctrl + step) - fit.frequency(8, vctrl - step)) / (2 * step)
        assert fit.kvco(8, vctrl) == pytest.approx(slope, rel=1e-5)
        assert fit.kvco(8, vctrl) > 0


def test_fit_goes_on_straight_outside_window():
    fit = model.fit_ring(grid(known_ring()), LOW, HIGH)
    edge = math.log(fit.frequency(8, HIGH))
    slope = fit.kvco(8, HIGH) / fit.frequency(8, HIGH)
    assert math.log(fit.frequency(8, HIGH + 0.05)) == pytest.approx(edge + 0.05 * slope, rel=1e-12)


def test_fit_one_band_is_polynomial_in_vctrl():
    points = [(8, 0.2, 3.4e9), (8, 0.35, 4.0e9), (8, 0.5, 4.9e9)]
    fit = model.fit_ring(points, LOW, HIGH)
    for _, vctrl, f in points:
        assert fit.frequency(8, vctrl) == pytest.approx(f, rel=1e-9)
    assert fit.c.shape == (3, 1)


@pytest.mark.parametrize("points", [
    [],
    [(8, 0.2, 3.4e9), (8, 0.2, 3.4e9)],
    [(8, 0.2, 3.4e9), (8, 0.35, float("nan"))],
    [(8, 0.2, 3.4e9), (8, 0.35, -4e9)],
])
def test_fit_garbled(points):
    with pytest.raises(ValueError):
        model.fit_ring(points, LOW, HIGH)


def test_fit_empty_window():
    with pytest.raises(ValueError):
        model.fit_ring([(8, 0.2, 3.4e9), (8, 0.35, 4e9)], HIGH, LOW)


def test_fit_error_picks_largest_either_order():
    fit = model.fit_ring(grid(known_ring()), LOW, HIGH)
    good = float(fit.frequency(4, 0.3))
    plus = (4, 0.3, good / 1.02)      # fit reads 2% high
    minus = (12, 0.4, float(fit.frequency(12, 0.4)) / 0.97)   # fit reads 3% low
    assert model.fit_error_pct(fit, [plus, minus]) == pytest.approx(-3.0, rel=1e-9)
    assert model.fit_error_pct(fit, [minus, plus]) == pytest.approx(-3.0, rel=1e-9)
    assert model.fit_error_pct(fit, [plus]) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(ValueError):
        model.fit_error_pct(fit, [])


def test_model_line_names_every_coefficient():
    line = known_ring().model_line("ringmodel", 120e-12)
    assert line.startswith(".model ringmodel ring_osc ")
    for i in range(4):
        for k in range(3):
            assert f" c{i}{k}=" in line
    assert "c11=0.01 " in line and "fb_delay=1.2e-10" in line


# filter

def admittance(f, r, c1, c2):
    s = 2j * math.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_from_admittance():
    r, c1, c2 = 12.55e3, 9e-12, 0.3e-12
    found = model.filter_from_admittance(1.0, admittance(1.0, r, c1, c2), 1e11, admittance(1e11, r, c1, c2))
    assert found.r == pytest.approx(r, rel=1e-4)
    assert found.c1 == pytest.approx(c1, rel=1e-4)
    assert found.c2 == pytest.approx(c2, rel=1e-3)


def test_filter_garbled():
    y = admittance(1.0, 12.55e3, 9e-12, 0.3e-12)
    with pytest.raises(ValueError):
        model.filter_from_admittance(1.0, y, 10.0, y)
    with pytest.raises(ValueError):
        model.filter_from_admittance(1.0, complex(float("nan"), 1), 1e11, y)
    with pytest.raises(ValueError):
        model.filter_from_admittance(1.0, y, 1e11, -admittance(1e11, 12.55e3, 9e-12, 0.3e-12))


# loop gain

def test_loop_figures_closed_form():
    # with no C2 and no delay, |G| = Icp Kvco sqrt(1 + (wRC1)^2) / (N w^2 C1)
    icp, kvco, ratio, r, c1 = 50e-6, 1.5e9, 16, 12.55e3, 9e-12
    a = (icp * kvco * r / ratio) ** 2
    b = (icp * kvco / (ratio * c1)) ** 2
    omega = math.sqrt((a + math.sqrt(a * a + 4 * b)) / 2)
    fc, margin = model.loop_figures(icp, kvco, ratio, 0.0, Filter(r, c1, 1e-24))
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-5)
    assert margin == pytest.approx(math.degrees(math.atan(omega * r * c1)), rel=1e-5)


def test_loop_delay_lowers_margin():
    loop_filter = Filter(12.55e3, 9e-12, 0.3e-12)
    fc, margin = model.loop_figures(43e-6, 1.5e9, 16, 0.0, loop_filter)
    late_fc, late = model.loop_figures(43e-6, 1.5e9, 16, 2.15e-9, loop_filter)
    assert late_fc == pytest.approx(fc, rel=1e-9)
    assert margin - late == pytest.approx(360 * fc * 2.15e-9, rel=1e-6)
    # twice the gain moves the crossover up
    assert model.loop_figures(86e-6, 1.5e9, 16, 0.0, loop_filter)[0] > 1.5 * fc


@pytest.mark.parametrize("args", [(0, 1.5e9, 16, 0.0), (50e-6, float("nan"), 16, 0.0),
                                  (50e-6, 1.5e9, 16, -1e-9), (50e-6, -1.5e9, 16, 0.0)])
def test_loop_figures_garbled(args):
    with pytest.raises(ValueError):
        model.loop_figures(*args, Filter())


def test_window_margin_nearer_edge():
    assert model.window_margin(0.23, 0.2, 0.5) == pytest.approx(0.03)
    assert model.window_margin(0.46, 0.2, 0.5) == pytest.approx(0.04)
    assert model.window_margin(0.19, 0.2, 0.5) == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        model.window_margin(float("nan"), 0.2, 0.5)
    with pytest.raises(ValueError):
        model.window_margin(0.3, 0.5, 0.2)


# lock time

def trace(settled_at, cycles=200, period=4e-9):
    times = np.arange(cycles) * period
    offsets = np.where(times < settled_at, 40e-12 * np.cos(times / 50e-9), 1e-12)
    return times, offsets


def test_lock_time_settling_last():
    times, offsets = trace(600e-9)
    # the flag rises at 300 ns, the phase settles at the first edge from 600 ns
    assert model.lock_time(20e-9, 300e-9, times, offsets) == pytest.approx(600e-9 - 20e-9)


def test_lock_time_flag_last():
    times, offsets = trace(200e-9)
    assert model.lock_time(20e-9, 500e-9, times, offsets) == pytest.approx(480e-9)


def test_settle_time_band():
    times = np.arange(40) * 4e-9
    offsets = np.zeros(40)
    offsets[10] = 6e-12
    offsets[12] = -4.9e-12
    assert model.settle_time(times, offsets) == pytest.approx(times[11])


def test_lock_time_garbled():
    times, offsets = trace(600e-9)
    with pytest.raises(ValueError):
        model.lock_time(20e-9, 10e-9, times, offsets)
    with pytest.raises(ValueError):
        model.lock_time(20e-9, 300e-9, times[::-1], offsets)
    with pytest.raises(ValueError):
        model.lock_time(20e-9, 300e-9, times, offsets[:-1])
    unsettled = offsets.copy()
    unsettled[-3] = 20e-12
    with pytest.raises(ValueError):
        model.lock_time(20e-9, 300e-9, times, unsettled)


# step comparison

def response(gain, step=100e-12, cycles=10):
    # phase error of a first-order sampled loop after a reference step
    return step * (1 - gain) ** np.arange(1, cycles + 1)


def test_twice_the_gain_reads_over_limit():
    assert model.response_error_pct(response(0.5), response(0.25), 100e-12) > 20
    assert model.response_error_pct(response(0.25), response(0.5), 100e-12) > 20


def test_identical_responses_read_zero():
    assert model.response_error_pct(response(0.3), response(0.3), 100e-12) == pytest.approx(0, abs=1e-9)


def test_comparison_is_a_share_of_the_step():
    model_response = np.zeros(10)
    transistor = np.zeros(10)
    transistor[4] = -7e-12
    assert model.response_error_pct(model_response, transistor, 100e-12) == pytest.approx(7.0)
    assert model.response_error_pct(model_response, transistor, -100e-12) == pytest.approx(7.0)


def test_comparison_garbled():
    with pytest.raises(ValueError):
        model.response_error_pct(response(0.3), response(0.3)[:9], 100e-12)
    with pytest.raises(ValueError):
        model.response_error_pct([np.nan] * 10, response(0.3), 100e-12)
    with pytest.raises(ValueError):
        model.response_error_pct(response(0.3), response(0.3), 0)



# step comparison on a charge-pump loop, at the architecture's loop values and fc = 7.85 MHz

PUMP, RESISTOR, C1, C2, KVCO, RATIO, PERIOD = 50e-6, 12.55e3, 9e-12, 0.3e-12, 1.22e9, 16, 4e-9


def impulse_response(gain, cycles=5, step=100e-12):
    """fb minus ref after a ref step, each pump pulse taken as a charge at the ref edge.

    Between edges the filter's total charge stays and the difference of its two capacitor
    voltages decays with R·C1·C2/(C1 + C2), which gives each cycle's vctrl area in closed form.
    """
    tau = RESISTOR * C1 * C2 / (C1 + C2)
    decay = math.exp(-PERIOD / tau)
    charge, split, offset, offsets = 0.0, 0.0, -step, []
    for _ in range(cycles):
        offsets.append(offset)
        kick = PUMP * offset
        charge += kick
        split += kick / C2
        area = charge / (C1 + C2) * PERIOD + C1 / (C1 + C2) * split * tau * (1 - decay)
        split *= decay
        offset -= gain * KVCO * PERIOD / RATIO * area
    return np.array(offsets)


def pulse_response(gain, cycles=5, step=100e-12, points=4000):
    """The same loop with each pump pulse as wide as the offset, integrated in small steps."""
    dt = PERIOD / points
    v1, v2, offset, offsets = 0.0, 0.0, -step, []
    for _ in range(cycles):
        offsets.append(offset)
        area = 0.0
        for k in range(points):
            pump = math.copysign(PUMP, offset) if k * dt < abs(offset) else 0.0
            current = (v2 - v1) / RESISTOR
            v2 += dt * (pump - current) / C2
            v1 += dt * current / C1
            area += v2 * dt
        offset -= gain * KVCO * PERIOD / RATIO * area
    return np.array(offsets)


def test_loop_response_corrects_the_step():
    offsets = pulse_response(1.0)
    assert offsets[0] == pytest.approx(-100e-12)
    assert np.all(np.diff(offsets) > 0)
    # about 57 ps of the 100 ps corrected by the fifth edge
    assert offsets[-1] == pytest.approx(-43.3e-12, abs=1e-12)


def test_half_gain_reads_over_limit_in_five_cycles():
    # 25 %, the first of the five edges coming before any correction
    assert model.response_error_pct(pulse_response(0.5), impulse_response(1.0), 100e-12) > 20
    assert model.response_error_pct(impulse_response(1.0), pulse_response(0.5), 100e-12) > 20


def test_double_gain_reads_over_limit_in_five_cycles():
    # 35 %
    assert model.response_error_pct(pulse_response(2.0), impulse_response(1.0), 100e-12) > 20
    assert model.response_error_pct(impulse_response(1.0), pulse_response(2.0), 100e-12) > 20


def test_same_gain_reads_near_zero_in_five_cycles():
    assert model.response_error_pct(pulse_response(1.0), impulse_response(1.0), 100e-12) < 1

# offsets from the model ring's phase

def test_edge_offsets_sign_and_delay():
    period, ratio, f = 4e-9, 16, 4e9
    # fb 30 ps late: at the ref edge the divided phase is 30 ps short of a whole cycle
    phase = np.array([16 * 5 - 30e-12 * f, 16 * 6 + 20e-12 * f])
    offsets = model.edge_offsets(phase, [f, f], 0.0, [ratio, ratio], period)
    assert offsets == pytest.approx([30e-12, -20e-12], abs=1e-15)
    # a divider delay of 100 ps makes fb 100 ps later
    delayed = model.edge_offsets(phase, [f, f], 100e-12, [ratio, ratio], period)
    assert delayed == pytest.approx([130e-12, 80e-12], abs=1e-15)


def test_edge_offsets_wrap():
    offsets = model.edge_offsets([16 * 3 + 9.0], [4e9], 0.0, [16], 4e-9)
    assert offsets[0] == pytest.approx(-4e-9 * 9 / 16 + 4e-9)


def test_edge_offsets_garbled():
    with pytest.raises(ValueError):
        model.edge_offsets([1.0, 2.0], [4e9], 0.0, [16, 16], 4e-9)
    with pytest.raises(ValueError):
        model.edge_offsets([1.0], [4e9], 0.0, [0], 4e-9)
    with pytest.raises(ValueError):
        model.edge_offsets([np.nan], [4e9], 0.0, [16], 4e-9)


# temperature check

def linear_ring(slope=0.25, step=0.06):
    """ln f = ln 4 GHz + slope·u + band·ln(1 + step), straight in u, on a 0.2 to 0.5 V window."""
    # x = ln(13 + band) - xcenter, so a fixed share per band needs points from the bands
    points = [(b, v, 4e9 * math.exp(slope * (v - 0.35) / 0.15) * (1 + step) ** (b - 8))
              for b in (7, 8, 9) for v in (0.2, 0.35, 0.5)]
    return model.fit_ring(points, LOW, HIGH)


def test_scaled_and_vctrl_for():
    ring = linear_ring()
    fast = ring.scaled(1.1)
    assert fast.frequency(8, 0.3) == pytest.approx(1.1 * ring.frequency(8, 0.3), rel=1e-12)
    vctrl = ring.vctrl_for(8, 4.2e9, 0.0, 1.0)
    assert ring.frequency(8, vctrl) == pytest.approx(4.2e9, rel=1e-9)
    with pytest.raises(ValueError):
        ring.vctrl_for(8, 40e9, 0.2, 0.5)
    with pytest.raises(ValueError):
        ring.scaled(0)


def test_landing_offset_is_half_step_plus_count():
    ring = linear_ring(step=0.06)
    assert model.landing_offset(ring, 8, 0.35) == pytest.approx(0.03 + 1 / 64, rel=1e-6)


def test_far_end_just_fails_and_just_holds():
    # ln f rises 0.25 from mid to the top of the window. Landed slow by the landing share and
    # slowed by the drift d, the loop reaches the target at the top edge when
    # (1 - share) d e^0.25 = 1, so a drift a little below that rails it and one a little
    # above holds it just inside.
    ring = linear_ring()
    share = model.landing_offset(ring, 8, 0.35)
    edge = math.exp(-0.25) / (1 - share)
    vctrl, far = model.far_end(ring, 8, 4e9, 0.35, -1, edge / 1.001, LOW, HIGH)
    assert -1e-3 < model.window_margin(vctrl, LOW, HIGH) < 0
    vctrl, far = model.far_end(ring, 8, 4e9, 0.35, -1, edge * 1.001, LOW, HIGH)
    assert 0 < model.window_margin(vctrl, LOW, HIGH) < 1e-3
    assert far.frequency(8, vctrl) == pytest.approx(4e9, rel=1e-9)


def test_far_end_side_and_direction():
    ring = linear_ring()
    slow_landing, _ = model.far_end(ring, 8, 4e9, 0.35, -1, 1.0, LOW, HIGH)
    fast_landing, _ = model.far_end(ring, 8, 4e9, 0.35, 1, 1.0, LOW, HIGH)
    assert slow_landing > 0.35 > fast_landing
    warmer, _ = model.far_end(ring, 8, 4e9, 0.35, 1, 0.95, LOW, HIGH)
    assert warmer > fast_landing
    with pytest.raises(ValueError):
        model.far_end(ring, 8, 4e9, 0.35, 0, 1.0, LOW, HIGH)
    with pytest.raises(ValueError):
        model.far_end(ring, 8, 4e9, 0.35, 1, float("nan"), LOW, HIGH)


# Kvco against the circuit

def test_circuit_kvco_known_answer():
    # 60 MHz over 40 mV
    assert model.circuit_kvco((0.33, 4.00e9), (0.37, 4.06e9)) == pytest.approx(1.5e9, rel=1e-9)


@pytest.mark.parametrize("below, above", [
    ((0.37, 4.06e9), (0.33, 4.00e9)),          # runs swapped
    ((0.33, 4.06e9), (0.37, 4.00e9)),          # f falls
    ((0.33, 4.00e9), (0.33, 4.06e9)),          # one vctrl
    ((0.33, float("nan")), (0.37, 4.06e9)),
    ((0.33, -4.00e9), (0.37, 4.06e9)),
    ((0.33,), (0.37, 4.06e9)),
    (None, (0.37, 4.06e9)),
])
def test_circuit_kvco_garbled(below, above):
    with pytest.raises(ValueError):
        model.circuit_kvco(below, above)


def test_kvco_error_catches_a_factor_of_two():
    assert model.kvco_error_pct([3.0e9], [1.5e9]) == pytest.approx(100.0)
    assert model.kvco_error_pct([0.75e9], [1.5e9]) == pytest.approx(50.0)
    assert model.kvco_error_pct([1.5e9], [1.5e9]) == pytest.approx(0.0, abs=1e-12)


def test_kvco_error_picks_the_worst_either_order():
    # 3% high at one ratio, 6% low at another, 1% high at the third
    circuit = [1.2e9, 1.4e9, 1.6e9]
    shares = [1.03, 0.94, 1.01]
    modelled = [c * share for c, share in zip(circuit, shares)]
    assert model.kvco_error_pct(modelled, circuit) == pytest.approx(6.0)
    assert model.kvco_error_pct(modelled[::-1], circuit[::-1]) == pytest.approx(6.0)
    assert model.kvco_error_pct(modelled[:1], circuit[:1]) == pytest.approx(3.0)


@pytest.mark.parametrize("modelled, circuit", [
    ([], []),
    ([1.5e9, 1.4e9], [1.5e9]),
    ([float("nan")], [1.5e9]),
    ([1.5e9], [0.0]),
    ([-1.5e9], [1.5e9]),
])
def test_kvco_error_garbled(modelled, circuit):
    with pytest.raises(ValueError):
        model.kvco_error_pct(modelled, circuit)


# model bench: preset settling

def test_preset_settles_against_the_preset_voltage():
    bench = load_bench("model")
    tau, preset = 130e-9, 0.35
    time = np.linspace(0, 800e-9, 8001)
    vctrl = preset * (1 - np.exp(-time / tau))
    expected = tau * math.log(preset / 5e-3)
    assert bench._settled(time, vctrl, 5e-3, "vctrl", preset) == pytest.approx(expected, abs=0.2e-9)

    # against the run's own end the tail still left reads short
    tail = preset * math.exp(-800e-9 / tau)
    short = tau * math.log(preset / (5e-3 + tail))
    assert bench._settled(time, vctrl, 5e-3, "vctrl") == pytest.approx(short, abs=0.2e-9)

    # a run that ends before the preset is reached fails
    with pytest.raises(bench.SimulationError):
        bench._settled(time[:3001], vctrl[:3001], 5e-3, "vctrl", preset)



def test_bias_start_is_the_later_line():
    from datring.model_run import bias_settled
    time = np.linspace(0, 800e-9, 8001)
    fast, slow = 20e-9, 90e-9
    iref = 0.30 * (1 - np.exp(-time / fast))
    base = 0.37 * (1 - np.exp(-time / slow))
    # within 1% of the end from tau * ln(100)
    expected = slow * math.log(100)
    assert bias_settled(time, iref, base) == pytest.approx(expected, abs=2e-9)
    assert bias_settled(time, base, iref) == pytest.approx(expected, abs=2e-9)
    assert bias_settled(time, iref, iref) == pytest.approx(fast * math.log(100), abs=2e-9)


def bench_errors():
    from datring.spice import SimulationError
    return SimulationError


def test_bias_start_fails_on_a_line_still_moving_at_the_end():
    from datring.model_run import bias_settled
    time = np.linspace(0, 800e-9, 8001)
    iref = np.full(time.size, 0.30)
    moving = np.full(time.size, 0.37)
    moving[-1] = 0.40
    with pytest.raises(bench_errors()):
        bias_settled(time, iref, moving)
    with pytest.raises(bench_errors()):
        bias_settled(time, moving, iref)


# ring grid

def grid_runs(frequencies, decks, fb=True):
    """ring_runs stand-in: each point's f from `frequencies`, fb edges after the divider's start."""
    def runs(corner, run_dir, name, points, snapshot=None, temp=None):
        decks.append((name, points))
        ring = np.arange(1, 40) * 0.25e-9
        edges = np.array([1.5e-9, 3.5e-9]) if fb else np.array([])
        return [(frequencies(band, vctrl), ring, edges, edges + 1e-9) for band, vctrl, _ in points]
    return runs


def test_ring_grid_times_the_edges_from_the_preset_runs(monkeypatch):
    from datring import model_run, ring_fit
    from datring.spice import Corner

    ring = known_ring()
    decks = []
    monkeypatch.setattr(ring_fit, "ring_runs", grid_runs(lambda b, v: float(ring.frequency(b, v)), decks))
    corner = Corner("tt", "tt", 0.7, 25)
    points, delay, edge_runs = model_run.ring_grid(corner, "unused", 0.33)

    # preset runs first, band 8 long for the divider, then both edges of each band
    assert [name for name, _ in decks] == ["knots", "grid"]
    assert [(b, v) for b, v, _ in decks[0][1]] == [(0, 0.33), (8, 0.33), (15, 0.33)]
    assert decks[0][1][1][2] == ring_fit.DIVIDER_RUN
    assert [b for b, _, _ in decks[1][1]] == [0, 0, 8, 8, 15, 15]
    assert [v for _, v, _ in decks[1][1]] == pytest.approx([LOW, HIGH] * 3)
    assert edge_runs == 6 and len(points) == 9
    assert delay == pytest.approx(0.25e-9)

    # the bottom runs hold the periods at TABLE_SLOW of preset, the top ones at FIT_SLOW
    f0 = float(ring.frequency(0, 0.33))
    stops = [stop for _, _, stop in decks[1][1]]
    assert stops[0] == pytest.approx(ring_fit.RING_START + ring_fit.HELD_PERIODS / (0.7 * f0))
    assert stops[1] == pytest.approx(ring_fit.RING_START + ring_fit.HELD_PERIODS / (0.95 * f0))
    assert stops[5] < stops[1] < stops[0]


def test_ring_grid_without_fb_edges_fails(monkeypatch):
    from datring import model_run, ring_fit
    from datring.spice import Corner, SimulationError

    decks = []
    monkeypatch.setattr(ring_fit, "ring_runs", grid_runs(lambda b, v: 3e9, decks, fb=False))
    with pytest.raises(SimulationError, match="no fb edge"):
        model_run.ring_grid(Corner("tt", "tt", 0.7, 25), "unused", 0.33)
    assert [name for name, _ in decks] == ["knots"]
