"""Figures of the loop benches."""
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring import ring_fit
from datring.spice import Corner, SimulationError

loop = load_bench("loop")

T = 4e-9


# count error

def test_count_error_equal():
    ref = np.arange(20) * T
    fb = ref + 30e-12
    assert loop.count_error(ref, fb, 2e-9, 60e-9) == 0


def test_count_error_extra_fb_edge():
    ref = np.arange(20) * T
    fb = np.sort(np.append(ref + 30e-12, 10.5 * T))
    assert loop.count_error(ref, fb, 2e-9, 60e-9) == 1


def test_count_error_missing_fb_edge_is_magnitude():
    ref = np.arange(20) * T
    fb = np.delete(ref + 30e-12, [5, 6])
    assert loop.count_error(ref, fb, 2e-9, 60e-9) == 2
    assert loop.count_error(fb, ref, 2e-9, 60e-9) == 2


def test_count_error_window_counts():
    ref = np.arange(20) * T
    fb = ref[:10] + 1e-12
    assert loop.count_error(ref, fb, 0, 40e-9) == 0
    assert loop.count_error(ref, fb, 0, 60e-9) == 5


def test_count_error_garbled():
    ref = np.arange(20) * T
    with pytest.raises(ValueError):
        loop.count_error(ref, ref, 10e-9, 5e-9)
    with pytest.raises(ValueError):
        loop.count_error(ref, np.array([np.nan]), 0, 10e-9)
    with pytest.raises(ValueError):
        loop.count_error(ref, ref, 200e-9, 300e-9)


# correction share

def test_correction_full_none_half():
    before = np.full(6, 3e-12)
    assert loop.correction_pct(before, [3e-12], 100e-12) == pytest.approx(100)
    assert loop.correction_pct(before, [-97e-12], 100e-12) == pytest.approx(0)
    assert loop.correction_pct(before, [-47e-12], 100e-12) == pytest.approx(50)


def test_correction_wrong_way_is_negative():
    before = np.zeros(6)
    assert loop.correction_pct(before, [-120e-12], 100e-12) == pytest.approx(-20)


def test_correction_step_sign():
    # an advanced reference (negative step) corrected by 40 %
    assert loop.correction_pct([0.0], [60e-12], -100e-12) == pytest.approx(40)
    assert loop.correction_pct([0.0], [-60e-12], 100e-12) == pytest.approx(40)


def test_correction_garbled():
    with pytest.raises(ValueError):
        loop.correction_pct([], [0.0], 100e-12)
    with pytest.raises(ValueError):
        loop.correction_pct([0.0], [np.nan], 100e-12)
    with pytest.raises(ValueError):
        loop.correction_pct([0.0], [0.0], 0)


# band choice

def linear_tuning(slope=1.2, low=0.2, preset=0.35, high=0.5):
    """Tuning points of a band whose log f rises by `slope` a volt."""
    return [(vctrl, 4e9 * np.exp(slope * (vctrl - preset))) for vctrl in (low, preset, high)]


def test_tuning_curve_through_its_points():
    points = [(0.2, 3.1e9), (0.35, 4.0e9), (0.5, 4.6e9)]
    coefficients, low, high = ring_fit.tuning_curve(points[::-1])
    assert (low, high) == (0.2, 0.5)
    for vctrl, frequency in points:
        assert np.polyval(coefficients, vctrl) == pytest.approx(np.log(frequency / 4.0e9), abs=1e-12)


def test_tuning_curve_garbled():
    with pytest.raises(ValueError):
        ring_fit.tuning_curve([(0.2, 3e9), (0.5, 4e9)])
    with pytest.raises(ValueError):
        ring_fit.tuning_curve([(0.2, 3e9), (0.2, 3.5e9), (0.5, 4e9)])
    with pytest.raises(ValueError):
        ring_fit.tuning_curve([(0.2, 3e9), (0.35, np.nan), (0.5, 4e9)])
    with pytest.raises(ValueError):
        ring_fit.tuning_curve([(0.2, 3e9), (0.35, -1.0), (0.5, 4e9)])
    # falling with vctrl
    with pytest.raises(ValueError):
        ring_fit.tuning_curve([(0.2, 4.6e9), (0.35, 4.0e9), (0.5, 3.1e9)])


def test_lock_estimate_known():
    tuning = ring_fit.tuning_curve(linear_tuning())
    # a band 6 % fast at preset locks where exp(1.2 dv) = 1/1.06, 48.6 mV below preset
    assert ring_fit.lock_estimate(tuning, 4.24e9, 4e9) == pytest.approx(0.35 - np.log(1.06) / 1.2, abs=1e-4)
    assert ring_fit.lock_estimate(tuning, 4e9 / 1.06, 4e9) == pytest.approx(0.35 + np.log(1.06) / 1.2, abs=1e-4)


def test_lock_estimate_bends_with_the_curve():
    # the top half tunes half as fast as the bottom half
    points = [(0.2, 4e9 * np.exp(-0.15 * 1.6)), (0.35, 4e9), (0.5, 4e9 * np.exp(0.15 * 0.8))]
    tuning = ring_fit.tuning_curve(points)
    faster = ring_fit.lock_estimate(tuning, 4e9 * np.exp(-0.1), 4e9)
    slower = ring_fit.lock_estimate(tuning, 4e9 * np.exp(0.1), 4e9)
    assert faster - 0.35 > 0.35 - slower


def test_lock_estimate_outside_the_window():
    tuning = ring_fit.tuning_curve(linear_tuning())
    # 0.3 V of tuning spans exp(0.36): a band 50 % fast locks below the window
    assert ring_fit.lock_estimate(tuning, 6e9, 4e9) == pytest.approx(0.35 - np.log(1.5) / 1.2, abs=1e-4)
    assert ring_fit.lock_estimate(tuning, 2.5e9, 4e9) == pytest.approx(0.35 + np.log(1.6) / 1.2, abs=1e-4)


def test_lock_estimate_garbled():
    tuning = ring_fit.tuning_curve(linear_tuning())
    with pytest.raises(ValueError):
        ring_fit.lock_estimate(tuning, np.nan, 4e9)
    with pytest.raises(ValueError):
        ring_fit.lock_estimate(tuning, 4e9, 0.0)


def test_edge_band_nearer_the_edge():
    # band 7 locks 72 mV below the top, band 8 78 mV above the bottom
    assert ring_fit.edge_band({7: 0.428, 8: 0.278}, 0.2, 0.5) == 7
    assert ring_fit.edge_band({8: 0.278, 7: 0.428}, 0.2, 0.5) == 7
    # and the other way round
    assert ring_fit.edge_band({7: 0.422, 8: 0.272}, 0.2, 0.5) == 8
    assert ring_fit.edge_band({8: 0.272, 7: 0.422}, 0.2, 0.5) == 8


def test_edge_band_single_tie_and_outside():
    assert ring_fit.edge_band({10: 0.40}, 0.2, 0.5) == 10
    assert ring_fit.edge_band({8: 0.3, 7: 0.4}, 0.2, 0.5) == 7
    # a band that can't lock inside the window is the one to run
    assert ring_fit.edge_band({4: 0.21, 5: 0.52}, 0.2, 0.5) == 5
    assert ring_fit.edge_band({4: 0.18, 5: 0.49}, 0.2, 0.5) == 4


def test_edge_band_garbled():
    with pytest.raises(ValueError):
        ring_fit.edge_band({}, 0.2, 0.5)
    with pytest.raises(ValueError):
        ring_fit.edge_band({7: np.nan, 8: 0.3}, 0.2, 0.5)


def test_choice_figures():
    fit = {"reachable": [7, 8], "band": 7, "trim": 8, "lock_estimate": 0.428}
    assert ring_fit.choice_figures(fit) == {"reachable_low": 7, "reachable_high": 8, "reachable_count": 2,
                                        "band": 7, "trim": 8, "lock_estimate_mv": pytest.approx(428)}


# band curve and short runs

def power_law(code):
    return 1e8 * (ring_fit.ALWAYS_ON + code) ** 1.1


def test_band_curve_follows_a_power_law_in_units():
    curve = ring_fit.band_curve({band: power_law(band) for band in (0, 8, 15)})
    for band in (3, 7, 12):
        assert curve[band] == pytest.approx(power_law(band), rel=1e-9)
    assert sorted(curve) == list(range(16))


def test_band_curve_bends_with_the_knots():
    # a faster top band bends the curve up between the knots, and a slower one down
    knots = {0: 2.4e9, 8: 4.1e9, 15: 5.7e9}
    straight = ring_fit.band_curve(knots)
    faster = ring_fit.band_curve({**knots, 15: 5.9e9})
    slower = ring_fit.band_curve({**knots, 15: 5.5e9})
    assert faster[12] > straight[12] > slower[12]
    assert straight[8] == pytest.approx(4.1e9)


def test_band_curve_garbled():
    with pytest.raises(ValueError):
        ring_fit.band_curve({0: 2.4e9, 15: 5.7e9})
    with pytest.raises(ValueError):
        ring_fit.band_curve({0: 2.4e9, 8: 4.1e9, 16: 5.7e9})
    with pytest.raises(ValueError):
        ring_fit.band_curve({0: 5.7e9, 8: 4.1e9, 15: 2.4e9})
    with pytest.raises(ValueError):
        ring_fit.band_curve({0: 2.4e9, 8: float("nan"), 15: 5.7e9})


def test_settled_frequency_last_two_periods():
    edges = np.array([0.1, 0.35, 0.60, 0.85]) * 1e-9
    assert ring_fit.settled_frequency(edges) == pytest.approx(4e9)
    # a slower first period is left out
    edges = np.array([0.0, 0.30, 0.55, 0.80]) * 1e-9
    assert ring_fit.settled_frequency(edges) == pytest.approx(4e9)


def test_settled_frequency_not_settled():
    edges = np.array([0.0, 0.25, 0.50, 0.76]) * 1e-9
    with pytest.raises(ValueError):
        ring_fit.settled_frequency(edges)
    with pytest.raises(ValueError):
        ring_fit.settled_frequency(edges[::-1])


def test_settled_frequency_too_few_edges():
    with pytest.raises(ValueError):
        ring_fit.settled_frequency(np.array([0.1, 0.35]) * 1e-9)


def test_fit_run_length_holds_the_periods():
    assert ring_fit.fit_run_length(2e9) == pytest.approx(ring_fit.RING_START + ring_fit.HELD_PERIODS * 0.5e-9)
    assert ring_fit.fit_run_length(2e9) > ring_fit.fit_run_length(4e9)
    with pytest.raises(ValueError):
        ring_fit.fit_run_length(0)
    with pytest.raises(ValueError):
        ring_fit.fit_run_length(float("nan"))


def test_estimate_run_length_follows_the_tuning():
    bands = {"curve": {9: 4e9, 10: 8e9}, "tuning": ring_fit.tuning_curve(linear_tuning(slope=1.2))}
    margin = ring_fit.TABLE_MARGIN
    assert ring_fit.estimate_run_length(bands, 9, 0.35) == pytest.approx(ring_fit.fit_run_length(margin * 4e9))
    # 0.15 V down is exp(-0.18) slower, and a band twice as fast holds its periods in half the time
    assert ring_fit.estimate_run_length(bands, 9, 0.2) == pytest.approx(
        ring_fit.fit_run_length(margin * 4e9 * np.exp(-0.18)))
    assert ring_fit.estimate_run_length(bands, 10, 0.35) - ring_fit.RING_START == pytest.approx(
        (ring_fit.estimate_run_length(bands, 9, 0.35) - ring_fit.RING_START) / 2)
    assert ring_fit.estimate_run_length(bands, 9, 0.2) > ring_fit.estimate_run_length(bands, 9, 0.5)


def test_estimate_run_length_garbled():
    bands = {"curve": {9: 4e9}, "tuning": ring_fit.tuning_curve(linear_tuning())}
    for vctrl in (0.19, 0.51, float("nan")):
        with pytest.raises(ValueError):
            ring_fit.estimate_run_length(bands, 9, vctrl)
    with pytest.raises(KeyError):
        ring_fit.estimate_run_length(bands, 8, 0.35)
    with pytest.raises(ValueError):
        ring_fit.estimate_run_length({"curve": {9: -4e9}, "tuning": bands["tuning"]}, 9, 0.35)


# lock voltage by one secant step


# ring runs

def clock_wave(stop, period, vdd=0.7, step=1e-12, shift=0.0):
    """Rising through vdd/2 a quarter period after each start of a period, falling at three quarters."""
    time = np.arange(0, stop, step)
    return time, vdd / 2 * (1 - np.cos(2 * np.pi * (time - shift) / period))


def simulated(decks, period=250e-12, fb_period=4e-9, skip=()):
    """A run_deck that writes each wrdata file of the deck as ngspice would, and keeps the deck.

    Phase pK lags p0 by K eighths of a period.
    """
    def run(text, run_dir, name, tolerate=()):
        decks[name] = text
        stop = None
        for line in text.splitlines():
            if line.startswith("tran "):
                stop = float(line.split()[2])
            if line.startswith("wrdata ") and line.split()[1] not in skip:
                columns = []
                for vector in line.split()[2:]:
                    if vector == "v(fb)":
                        time, wave = clock_wave(stop, fb_period)
                    else:
                        time, wave = clock_wave(stop, period, shift=int(vector[3]) * period / 8)
                    columns += [time, wave]
                np.savetxt(Path(run_dir) / line.split()[1], np.column_stack(columns))
        return f"log of {name}\n"
    return run


def ring_corner(tmp_path):
    return Corner("tt", "tt", 0.7, 25, netlist=str(tmp_path / "cells.spice"))


def test_ring_runs_divider_only_where_fb_is_read(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(ring_fit, "run_deck", simulated(decks))
    points = [(0, 0.2, 1.5e-9), (8, 0.35, ring_fit.DIVIDER_RUN), (15, 0.5, 1.5e-9)]
    runs = ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "table", points)
    assert sorted(decks) == ["table", "table_short"]
    assert "xdiv " not in decks["table_short"] and "xdummy0 vdiv 0 tap0 tap_load" in decks["table_short"]
    assert "xdiv " in decks["table"] and "xdummy0 " not in decks["table"]
    assert ".option noopiter" in decks["table_short"] and "noopiter" not in decks["table"]
    assert decks["table_short"].count("tran ") == 2 and decks["table"].count("tran ") == 1
    assert decks["table_short"].count("wrdata ") == 2 and " v(p7) v(fb)" in decks["table"]
    assert (tmp_path / "table.log").read_text() == "log of table_short\nlog of table\n"

    # results in the order of the points, fb edges only from the divider's run
    assert [run[0] for run in runs] == pytest.approx([4e9] * 3)
    assert runs[0][2].size == 0 and runs[2][3].size == 0
    assert runs[1][2] == pytest.approx([1e-9], abs=1e-12)
    assert runs[1][3] == pytest.approx([3e-9], abs=1e-12)

    assert runs[2][1][0] > ring_fit.RING_START


def test_ring_runs_snapshot_run_keeps_the_divider(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(ring_fit, "run_deck", simulated(decks))
    points = [(8, 0.3, 1.5e-9), (8, 0.35, 1.5e-9)]
    ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "lock", points, snapshot="lock.ic")
    assert "wrnodev lock.ic" in decks["lock"] and "xdiv " in decks["lock"]
    assert "wrnodev" not in decks["lock_short"] and decks["lock_short"].count("tran ") == 1

    # one kind of run only: one deck under the call's own name
    decks.clear()
    ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "knots", points)
    assert list(decks) == ["knots"] and "xdiv " not in decks["knots"]


def test_ring_runs_reads_periods_after_the_wait_only(tmp_path, monkeypatch):
    # a slow ring holds too few periods after the wait, a faster one enough
    length = ring_fit.RING_START + 1.2e-9
    monkeypatch.setattr(ring_fit, "run_deck", simulated({}, period=0.9e-9))
    with pytest.raises(SimulationError, match="point 0"):
        ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "short", [(8, 0.35, length)])
    monkeypatch.setattr(ring_fit, "run_deck", simulated({}, period=0.4e-9))
    runs = ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "short", [(8, 0.35, length)])
    assert runs[0][0] == pytest.approx(2.5e9, rel=1e-3)


def test_ring_runs_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring_fit, "run_deck", simulated({}, skip=("fit_1.txt",)))
    with pytest.raises(SimulationError, match="no data file"):
        ring_fit.ring_runs(ring_corner(tmp_path), tmp_path, "fit", [(8, 0.3, 1.5e-9), (8, 0.4, 1.5e-9)])


# held frequency

def phase_edges(period, stop, start=0.0, phases=8):
    return [np.arange(start + k * period / phases, stop, period) for k in range(phases)]


def test_held_frequency_from_every_phase():
    assert ring_fit.held_frequency(phase_edges(250e-12, 2e-9), 0.6e-9, 1.1e-9) == pytest.approx(4e9, rel=1e-9)
    # a window of two periods holds one period of each phase
    assert ring_fit.held_frequency(phase_edges(500e-12, 3e-9), 0.6e-9, 1.6e-9) == pytest.approx(2e9, rel=1e-9)
    # edges outside the window do not count, a slower ring before it does not move f
    early = [np.concatenate([np.arange(k * 1e-10, 0.6e-9, 8e-10), edges])
             for k, edges in enumerate(phase_edges(250e-12, 2e-9, start=0.6e-9))]
    assert ring_fit.held_frequency(early, 0.6e-9, 1.2e-9) == pytest.approx(4e9, rel=1e-9)


def test_held_frequency_unsettled_both_ways():
    # the period grows by 0.1% a period, or shrinks, across the window
    for growth in (1e-3, -1e-3):
        periods = 250e-12 * (1 + growth) ** np.arange(12)
        p0 = np.concatenate([[0.0], np.cumsum(periods)])
        edges = [p0 + k * 250e-12 / 8 for k in range(8)]
        with pytest.raises(ValueError, match="not settled"):
            ring_fit.held_frequency(edges, 0.0, 2.5e-9)
        assert ring_fit.held_frequency(edges, 0.0, 2.5e-9, tolerance=1e-2) == pytest.approx(
            1 / np.mean(periods[:9]), rel=3e-3)


def test_held_frequency_garbled():
    with pytest.raises(ValueError, match="fewer than"):
        ring_fit.held_frequency(phase_edges(250e-12, 2e-9), 0.6e-9, 0.7e-9)
    with pytest.raises(ValueError, match="empty"):
        ring_fit.held_frequency(phase_edges(250e-12, 2e-9), 1e-9, 1e-9)
    with pytest.raises(ValueError, match="rise"):
        ring_fit.held_frequency([np.array([1e-9, 0.9e-9, 1.2e-9])] * 8, 0.0, 2e-9)
    with pytest.raises(ValueError):
        ring_fit.held_frequency([np.array([np.nan, 1e-9])] * 8, 0.0, 2e-9)


def test_secant_start_towards_the_target():
    # 7.5% slow at preset and 1.3 per volt: about 62 mV up
    assert ring_fit.secant_start(0.35, 3.72e9, 4.0e9, 0.2, 0.5) == pytest.approx(0.35 + 0.07527 / 1.3, rel=1e-3)
    assert ring_fit.secant_start(0.35, 4.08e9, 4.0e9, 0.2, 0.5) < 0.35
    # close to the target it still steps SECANT_MIN, and never out of the window
    assert ring_fit.secant_start(0.35, 4.0e9, 4.0e9, 0.2, 0.5) == pytest.approx(0.35 + ring_fit.SECANT_MIN)
    assert ring_fit.secant_start(0.35, 3.0e9, 4.0e9, 0.2, 0.5) == pytest.approx(0.5)


def test_secant_vctrl_known():
    assert ring_fit.secant_vctrl(0.3, 3.9e9, 0.4, 4.1e9, 4.0e9, 0.2, 0.5) == pytest.approx(0.35)
    assert ring_fit.secant_vctrl(0.4, 4.1e9, 0.3, 3.9e9, 4.0e9, 0.2, 0.5) == pytest.approx(0.35)
    assert ring_fit.secant_vctrl(0.3, 3.9e9, 0.4, 4.1e9, 4.15e9, 0.2, 0.5) == pytest.approx(0.425)


def test_secant_vctrl_garbled():
    with pytest.raises(ValueError):
        ring_fit.secant_vctrl(0.3, 4.1e9, 0.4, 3.9e9, 4.0e9, 0.2, 0.5)
    with pytest.raises(ValueError):
        ring_fit.secant_vctrl(0.3, 3.9e9, 0.3, 4.1e9, 4.0e9, 0.2, 0.5)
    with pytest.raises(ValueError):
        ring_fit.secant_vctrl(0.3, 3.9e9, 0.4, 4.0e9, 4.5e9, 0.2, 0.5)
    with pytest.raises(ValueError):
        ring_fit.secant_vctrl(0.3, float("nan"), 0.4, 4.1e9, 4.0e9, 0.2, 0.5)


# divider delay

def test_divider_delay_known():
    ring = np.arange(64) * 250e-12
    fb = ring[16::16] + 120e-12
    assert ring_fit.divider_delay(ring, fb) == pytest.approx(120e-12)


def test_divider_delay_not_a_period_late():
    ring = np.arange(64) * 250e-12
    fb = ring[16::16] + 260e-12
    assert ring_fit.divider_delay(ring, fb) == pytest.approx(10e-12)


def test_divider_delay_garbled():
    with pytest.raises(ValueError):
        ring_fit.divider_delay([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(ValueError):
        ring_fit.divider_delay([], [1e-9])


# reference edges

def test_clock_pwl_edges():
    text = ring_fit.clock_pwl([1e-9, 5e-9], 0.7)
    values = [float(item) for item in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.all(np.diff(times) > 0)
    assert np.interp(1e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(3e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(2e-9, times, levels) == pytest.approx(0.7)



def test_clock_pwl_keeps_late_edges_exact():
    text = ring_fit.clock_pwl([40.00003e-9], 0.7)
    values = [float(item) for item in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(0.35, levels[1:3], times[1:3]) == pytest.approx(40.00003e-9, abs=1e-16)

# pause, reference and enable of the locked run

VDD = 0.7
PAUSE = 6.4e-9
# fb as the macro gave it at tt, 0.43 ns behind the fit's prediction
MACRO_FB = [1.8159 + 3.9972 * k for k in range(14)]


def toy_run(tmp_path, edges_ns, pause=PAUSE, interval=T):
    """The locked run's control block on a toy whose fb is a source with the given rising edges."""
    points = ["0 0"]
    for rise in edges_ns:
        points += [f"{rise - 0.01:.4f}n 0", f"{rise + 0.01:.4f}n {VDD}",
                   f"{rise + 1.99:.4f}n {VDD}", f"{rise + 2.01:.4f}n 0"]
    lines = ["* locked run controls on a toy", f"vsupply vdd 0 {VDD}", "rload vdd 0 1k",
             f"vfb fb 0 pwl({' '.join(points)})", "rph0 vdd ph0 1k", "rvctrl vdd vctrl 1k",
             f"vref ref_drive 0 {loop.idle_pulse(VDD, loop.REF_EDGE)}", "rref ref_drive ref 100",
             "cref ref 0 1f", f"vcpen cp_en 0 {loop.idle_pulse(VDD, loop.ENABLE_EDGE)}", "rcpen cp_en 0 1k",
             ".control"] + loop.locked_step_controls(VDD, pause, interval) + \
        ["wrdata enable.txt v(cp_en)", "echo datring_run_complete", ".endc", ".end", ""]
    output = loop.run_deck("\n".join(lines), tmp_path, "toy")
    time, values = ring_fit.distinct_times(*loop.read_wrdata(tmp_path / "step.txt", 5))
    enable_time, enable = ring_fit.distinct_times(*loop.read_wrdata(tmp_path / "enable.txt", 1))
    ref = loop.measure.crossings(time, values[:, 0], VDD / 2)
    return (loop.measures(output)["locked_first_edge"], ref,
            loop.measure.crossings(enable_time, enable[:, 0], VDD / 2), time[-1])


def test_locked_run_starts_on_the_next_fb_edge(tmp_path):
    first, ref, enable, end = toy_run(tmp_path, MACRO_FB)
    # second rise 5.8131 ns, then one fit period on
    assert first == pytest.approx(9.8131e-9, abs=1e-13)
    assert ref[0] == pytest.approx(first, abs=1e-12)
    assert enable == pytest.approx([first - T / 2], abs=1e-12)
    assert end == pytest.approx(first + 9.5 * T, abs=1e-12)


def test_locked_run_waits_for_a_late_second_edge(tmp_path):
    # second rise 1.5 ns after the pause: two quarter periods more, then the next edge
    first, ref, _, _ = toy_run(tmp_path, [3.9 + 4 * k for k in range(14)])
    assert first == pytest.approx(11.9e-9, abs=1e-13)
    assert ref[0] == pytest.approx(first, abs=1e-12)


def test_locked_run_extrapolates_at_the_given_period(tmp_path):
    first, _, _, _ = toy_run(tmp_path, MACRO_FB, interval=3.99e-9)
    assert first == pytest.approx(9.8031e-9, abs=1e-13)


def test_locked_run_steps_ref_later(tmp_path):
    _, ref, _, _ = toy_run(tmp_path, MACRO_FB)
    assert ref.size == loop.LOCK_CYCLES + loop.STEP_CYCLES == 10
    intervals = np.diff(ref)
    assert intervals[loop.LOCK_CYCLES - 1] == pytest.approx(T + loop.PHASE_STEP, abs=1e-12)
    assert np.delete(intervals, loop.LOCK_CYCLES - 1) == pytest.approx(np.full(intervals.size - 1, T), abs=1e-12)


def test_locked_run_fails_without_a_second_edge(tmp_path):
    with pytest.raises(loop.SimulationError):
        toy_run(tmp_path, [1.8])


# start of the locked run from the ring fit's snapshot

CASES = Path(__file__).parent / "cases" / "loop"


def test_snapshot_moves_nodes_into_the_macro():
    lines = loop.snapshot_state((CASES / "snapshot.ic").read_text())
    values = dict(item.split("=") for line in lines for item in line.split()[1:])
    assert values == {"v(xmacro.xbias.su)": "0.00729227", "v(xmacro.iref)": "0.358066",
                      "v(xmacro.p0)": "0.69", "v(xmacro.p4)": "0.01", "v(ph0)": "0.02",
                      "v(xmacro.tap0)": "0.68", "v(fb)": "0.7", "v(slip)": "0",
                      "v(xmacro.xvco.xs0.a)": "0.25", "v(xmacro.xdiv.xdiv2.q)": "0.5",
                      "v(xmacro.xdummy7.qb)": "0.0114497", "v(xlane3.mid)": "0.125"}
    assert all(line.startswith(".ic ") and len(line.split()) <= 9 for line in lines)


def test_snapshot_garbled():
    text = (CASES / "snapshot.ic").read_text()
    for bad in (text + ".ic v(xpump.a) = 0.1\n", text + ".ic v(p1) 0.1\n",
                text + ".ic v(p1) = nan\n", text.replace("v(p0)", "v(q0)"), "* empty\n"):
        with pytest.raises(loop.SimulationError):
            loop.snapshot_state(bad)


def test_filter_hold_takes_the_snapshot_value():
    text = (CASES / "snapshot.ic").read_text() + ".ic v(xvco.xvi.vptf) = 0.330739\n"
    lines = loop.filter_hold(loop.snapshot_state(text), 0.7)
    assert "vfilterhold filter_hold 0 0.330739" in lines
    assert "sfilterhold xmacro.xvco.xvi.vptf filter_hold filter_gate 0 filter_switch" in lines
    # held at the supply until 2 ns, open 50 ps later
    assert "vfiltergate filter_gate 0 pwl(0 0.7 2e-09 0.7 2.05e-09 0)" in lines
    assert ".model filter_switch sw vt=0.35 ron=100 roff=1e15" in lines


def test_filter_hold_missing_or_garbled():
    state = loop.snapshot_state((CASES / "snapshot.ic").read_text())
    node = "v(xmacro.xvco.xvi.vptf)"
    for bad in (state, state + [f".ic {node}=0.33 {node}=0.34"], state + [f".ic {node}=high"],
                state + [f".ic {node}=0.9"], state + [f".ic {node}=-0.1"]):
        with pytest.raises(loop.SimulationError):
            loop.filter_hold(bad, 0.7)


def test_first_pause_after_two_edges():
    # last fit edge 1.1 ns before the snapshot: macro edges at 2.9 and 6.9 ns
    assert loop.first_pause(5.5e-9, 6.6e-9, T) == pytest.approx(7.9e-9)
    # an edge at the snapshot itself comes too early to count
    assert loop.first_pause(6.6e-9, 6.6e-9, T) == pytest.approx(9e-9)
    # a shorter fb period brings the pause forward
    assert loop.first_pause(5.5e-9, 6.6e-9, 3e-9) == pytest.approx(1.9e-9 + 3e-9 + 0.75e-9)


def test_first_pause_garbled():
    with pytest.raises(ValueError):
        loop.first_pause(5.5e-9, 5e-9, T)
    with pytest.raises(ValueError):
        loop.first_pause(5.5e-9, 6.6e-9, 0)
    with pytest.raises(ValueError):
        loop.first_pause(float("nan"), 6.6e-9, T)


# figures of the locked run

FIRST = 9.8131e-9

F_OUT = 4e9


def edge_points(edges, high):
    """Rising edges 2 ps wide, each falling `high` later, as (time, level) points."""
    points = []
    for rise in edges:
        points += [(rise - 1e-12, 0.0), (rise + 1e-12, VDD), (rise + high - 1e-12, VDD), (rise + high + 1e-12, 0.0)]
    return points


def write_step_run(path, offsets_ps, ph0_wobble=0.0, wobble_after=0.0, supply=(-1e-3, -1e-3)):
    """A step.txt whose fb follows each ref edge by the given offsets.

    ph0 runs at 4 GHz with a time error of ph0_wobble (wobble_after after the step) at the
    reference frequency, and the supply current is supply[0] before the stepped ref edge, supply[1] after.
    """
    ref = loop.locked_ref_edges(FIRST)
    fb = [edge + 1e-12 * offset for edge, offset in zip(ref, offsets_ps) if offset is not None]
    step_at = FIRST + (loop.LOCK_CYCLES - 0.5) * T
    ideal = np.arange(0.3e-9, FIRST + 9.6 * T, 1 / F_OUT)
    wobble = np.where(ideal < step_at, ph0_wobble, wobble_after)
    ph0 = ideal + wobble * np.sin(2 * np.pi * ideal / T)
    end = FIRST + 9.5 * T
    time = np.unique(np.concatenate([np.linspace(0, end, 2001)] +
                                    [np.array([t for t, _ in edge_points(edges, high)])
                                     for edges, high in ((ref, T / 2), (fb, T / 2), (ph0, 0.5 / F_OUT))]))
    time = time[(time >= 0) & (time <= end)]

    def wave(edges, high):
        points = [(0.0, 0.0)] + edge_points(edges, high)
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    current = np.where(time < ref[loop.LOCK_CYCLES], supply[0], supply[1])
    columns = [wave(ref, T / 2), wave(fb, T / 2), wave(ph0, 0.5 / F_OUT), np.full(time.size, 0.4), current]
    np.savetxt(path, np.column_stack([c for column in columns for c in (time, column)]))


LOCKED = [-2.0, -1.0, 0.0, 1.0, 2.0, -100.0, -80.0, -60.0, -50.0, -40.0]


def test_step_figures_known(tmp_path):
    write_step_run(tmp_path / "step.txt", LOCKED, ph0_wobble=0.1e-12, wobble_after=5e-12,
                   supply=(-1e-3, -3e-3))
    figures, before, response = loop.step_figures(tmp_path / "step.txt", VDD, FIRST)
    assert before * 1e12 == pytest.approx(LOCKED[:5], abs=0.01)
    assert response * 1e12 == pytest.approx(LOCKED[5:], abs=0.01)
    assert figures["count_error"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["first_offset_ps"] == pytest.approx(-2.0, abs=0.01)
    # from 0 ps less the step to -40 ps: 60 % removed
    assert figures["correction_pct"] == pytest.approx(60.0, abs=0.1)
    # 0.1 ps at 4 GHz: 20 log10(pi * 4e9 * 0.1e-12) = -58.0 dBc, the wobble after the step left out
    assert figures["spur_dbc"] == pytest.approx(-58.02, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_step_figures_late_static_error(tmp_path):
    late = [offset + 3.0 for offset in LOCKED]
    write_step_run(tmp_path / "step.txt", late)
    figures, _, _ = loop.step_figures(tmp_path / "step.txt", VDD, FIRST)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["spur_dbc"] < -100


def test_step_figures_missing_edge_fails(tmp_path):
    for missing in (2, 7):
        offsets = list(LOCKED)
        offsets[missing] = None
        write_step_run(tmp_path / "step.txt", offsets)
        with pytest.raises(loop.SimulationError):
            loop.step_figures(tmp_path / "step.txt", VDD, FIRST)


# stop of the settling run

def settle_toy(tmp_path, offsets_ps, cycles, first=20e-9, step=loop.SETTLE_STEP, stream=None):
    """The settling run's control block on a toy whose fb edges follow ref by the given offsets.

    Returns the cycles at the stop check, the cycles run, the run's length after the first
    edge and the fb-minus-ref offsets from the first edge on.
    """
    ref = [first + (k - 4) * T for k in range(cycles + loop.HOLD_CYCLES + 6)]
    fb = [edge + 1e-12 * offset for edge, offset in zip(ref[4:], offsets_ps) if offset is not None]

    def source(edges):
        points = ["0 0"]
        for rise in edges:
            points += [f"{rise - 10e-12:.9e} 0", f"{rise + 10e-12:.9e} {VDD}",
                       f"{rise + 0.99e-9:.9e} {VDD}", f"{rise + 1.01e-9:.9e} 0"]
        return f"pwl({' '.join(points)})"

    lines = ["* settling run controls on a toy", f"vref ref 0 {source(ref)}", f"vfb fb 0 {source(fb)}",
             "rvctrl ref vctrl 1k", ".control"] + loop.settle_controls(VDD, first, cycles, step) + \
        ["wrdata settle.txt v(ref) v(fb) v(vctrl)", "echo datring_run_complete", ".endc", ".end", ""]
    output = loop.run_deck("\n".join(lines), tmp_path, "toy", stream=stream)
    time, values = ring_fit.distinct_times(*loop.read_wrdata(tmp_path / "settle.txt", 3))
    found = loop.measures(output)
    ref = loop.measure.crossings(time, values[:, 0], VDD / 2)
    fb = loop.measure.crossings(time, values[:, 1], VDD / 2)
    offsets = loop.measure.phase_offsets(ref[ref > first - T / 2], fb)
    return found["settle_cycles"], found["run_cycles"], time[-1] - first, offsets


def settle_cycles(tmp_path, offsets_ps, cycles, **options):
    return settle_toy(tmp_path, offsets_ps, cycles, **options)[0]


def test_settle_stops_once_settled(tmp_path):
    # 400 ps shrinking by a fifth each cycle: 11.3 ps at cycle 16, 1.9 ps at cycle 24, so the
    # 16 cycles before cycle 32 span more than 5 ps and those before cycle 40 less. The
    # run then holds 32 cycles.
    offsets = [400 * 0.8 ** k for k in range(120)]
    cycles, run, end, measured = settle_toy(tmp_path, offsets, 80)
    assert (cycles, run) == (40, 40 + loop.HOLD_CYCLES)
    assert end == pytest.approx(71.5 * T, abs=0.1e-9)
    assert measured.size == run
    assert loop.measure.hold_shift(measured, loop.WANDER_CYCLES) < 0.1e-12


def test_settle_hold_shows_a_ramp(tmp_path):
    # 0.3 ps a cycle spans 4.5 ps over 16 cycles, so the check passes at once, but the
    # means of the hold's two windows lie 4.8 ps apart
    offsets = [-30 + 0.3 * k for k in range(60)]
    cycles, run, _, measured = settle_toy(tmp_path, offsets, 80)
    assert (cycles, run) == (16, 48)
    assert loop.measure.wander(measured, loop.WANDER_CYCLES) < loop.WANDER_LIMIT
    assert loop.measure.hold_shift(measured, loop.WANDER_CYCLES) == pytest.approx(4.8e-12, abs=0.05e-12)


def test_settle_prints_its_progress_at_each_check(tmp_path, capsys):
    offsets = [400 * 0.8 ** k for k in range(120)]
    assert settle_cycles(tmp_path, offsets, 80, stream=loop.PROGRESS) == 40
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith(loop.PROGRESS)]
    assert [line.split(",")[1].strip() for line in lines] == \
        [f"{cycles} reference cycles from release" for cycles in (16, 24, 32, 40)]
    # the check at 16 cycles comes 15.5 periods after the first edge at 20 ns
    assert lines[0].startswith(loop.PROGRESS + " 82 ns simulated")


def test_settle_late_offsets_count(tmp_path):
    # the same settling, but fb early: the sign must not matter
    offsets = [-400 * 0.8 ** k for k in range(120)]
    assert settle_cycles(tmp_path, offsets, 80) == 40


def test_settle_offsets_keep_full_precision(tmp_path):
    # 5.1 ps peak to peak after 12 us, where the 7 digits that meas prints of a time keep
    # 10 ps: every edge there would read 10 ps late and the run would stop at once
    offsets = [0.2 + 5.1 * (k % 2) for k in range(24)]
    # The toy's edges are breakpoints, so a long step still lands on them.
    assert settle_cycles(tmp_path, offsets, 24, first=12e-6 + 4.9e-12, step=100e-12) == 24


def test_settle_runs_on_while_wandering(tmp_path):
    # never settled, so the run ends at its last check without a hold
    offsets = [3.0 * (-1) ** k for k in range(48)]
    cycles, run, end, _ = settle_toy(tmp_path, offsets, 48)
    assert (cycles, run) == (48, 48)
    assert end == pytest.approx(47.5 * T, abs=0.1e-9)


def test_settle_missing_fb_edge_is_not_settled(tmp_path):
    # a slipped fb edge in cycle 10 leaves that period empty, so the first check
    # that passes is at cycle 32
    offsets = [0.0] * 120
    offsets[10] = None
    assert settle_cycles(tmp_path, offsets, 80) == 32


def test_settle_extra_fb_edge_is_not_settled(tmp_path):
    # an fb edge pushed into the next period leaves one period empty and one with two
    offsets = [0.0] * 120
    offsets[10] = 2500.0
    assert settle_cycles(tmp_path, offsets, 80) == 32


# fb edges that phase_offsets keeps

def test_kept_fb_edges_match_offsets():
    ref = np.arange(10) * T
    fb = np.sort(np.concatenate([ref[2:] + 40e-12, [ref[5] + 0.5 * T + 1e-12]]))
    kept = loop.kept_fb_edges(ref, fb)
    offsets = loop.measure.phase_offsets(ref, fb)
    assert kept.size == offsets.size
    assert np.allclose(kept - offsets, np.round((kept - offsets) / T) * T)


def test_kept_fb_edges_early_and_late():
    ref = np.arange(10) * T
    fb = ref[1:] + np.where(np.arange(9) % 2, 30e-12, -30e-12)
    assert np.allclose(loop.kept_fb_edges(ref, fb), fb)


# ring model

def model_ring():
    from datring import model
    points = [(band, v, f * (1 + 0.03 * band)) for band in (0, 8, 15)
              for v, f in ((0.2, 3.4e9), (0.35, 4e9), (0.5, 4.9e9))]
    return model.fit_ring(points, 0.2, 0.5)


def run_model(tmp_path, vctrl, band=8, ndiv=(0, 1)):
    """The Verilog-A ring at one control voltage, band and ndiv code, with pins at the rails."""
    from datring.spice import read_wrdata, run_deck

    osdi = ring_fit.compile_model(tmp_path)
    pins = [f"vb{k} b{k} 0 {0.7 * ((band >> k) & 1):g}" for k in range(4)]
    pins += [f"vn{k} n{k} 0 {0.7 * ndiv[k]:g}" for k in range(2)]
    deck = "\n".join([
        "* ring model test",
        "vsupply vdd 0 0.7",
        f"vctrl vctrl 0 {vctrl}",
        *pins,
        "nring vdd 0 vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 fb slip b0 b1 b2 b3 n0 n1 ringmodel",
        model_ring().model_line("ringmodel", 100e-12),
        ".ic v(phase)=0",
        ".control", f"pre_osdi {osdi}", "tran 1p 20n", "wrdata model.txt v(p0) v(p1) v(p4) v(fb) v(slip)",
        "echo datring_run_complete", ".endc", ".end", ""])
    run_deck(deck, tmp_path, "model")
    return read_wrdata(tmp_path / "model.txt", 5)


@pytest.mark.parametrize("band, vctrl", [(8, 0.425), (4, 0.3), (15, 0.55)])
def test_model_follows_its_equations(tmp_path, band, vctrl):
    time, values = run_model(tmp_path, vctrl, band)
    p0, p1, p4 = (loop.measure.crossings(time, values[:, k], 0.35) for k in range(3))
    f = 1 / loop.measure.mean_period(p0)
    assert f == pytest.approx(float(model_ring().frequency(band, vctrl)), rel=1e-4)
    # p1 lags p0 by an eighth, p4 by half a period
    assert np.mean((p1[5:25] - p0[5:25]) % (1 / f)) == pytest.approx(1 / (8 * f), rel=1e-3)
    assert np.mean((p4[5:25] - p0[5:25]) % (1 / f)) == pytest.approx(1 / (2 * f), rel=1e-3)


@pytest.mark.parametrize("ndiv, ratio", [((0, 0), 12), ((1, 0), 14), ((0, 1), 16)])
def test_model_divider(tmp_path, ndiv, ratio):
    time, values = run_model(tmp_path, 0.35, 8, ndiv)
    p0 = loop.measure.crossings(time, values[:, 0], 0.35)
    fb = loop.measure.crossings(time, values[:, 3], 0.35)
    f = float(model_ring().frequency(8, 0.35))
    assert 1 / loop.measure.mean_period(fb) == pytest.approx(f / ratio, rel=1e-4)
    assert ring_fit.divider_delay(p0, fb) == pytest.approx(100e-12, abs=0.5e-12)


def test_model_slip_around_fb_rise(tmp_path):
    time, values = run_model(tmp_path, 0.35)
    fb = loop.measure.crossings(time, values[:, 3], 0.35)
    slip_rise = loop.measure.crossings(time, values[:, 4], 0.35)
    slip_fall = loop.measure.crossings(time, values[:, 4], 0.35, "fall")
    period = loop.measure.mean_period(fb)
    # at N = 16 slip rises 2.98 ring cycles before each fb rise and falls 5.02 after it
    for edge in fb[1:-1]:
        assert np.min(np.abs(slip_rise - (edge - 2.98 / 16 * period))) < 1e-12
        assert np.min(np.abs(slip_fall - (edge + 5.02 / 16 * period))) < 1e-12


# repeated samples

def test_distinct_times_drops_repeats():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 3.0])
    values = np.arange(12.0).reshape(6, 2)
    kept_time, kept = ring_fit.distinct_times(time, values)
    assert np.array_equal(kept_time, [0.0, 1.0, 2.0, 3.0])
    assert np.array_equal(kept[:, 0], [0.0, 2.0, 6.0, 8.0])


def test_distinct_times_garbled():
    with pytest.raises(ValueError):
        ring_fit.distinct_times([0.0, 2.0, 1.0], np.zeros(3))
    with pytest.raises(ValueError):
        ring_fit.distinct_times([0.0, np.nan, 1.0], np.zeros(3))
