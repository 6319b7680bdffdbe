"""Noise budget: ISF from kicked edges, ring phase noise, loop transfers, jitter and the spectra read."""
import math
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench, load_script

from datring import model, noise
from datring.tables import Filter

CASES = Path(__file__).resolve().parent / "cases" / "noise"
PERIOD = 250e-12


# synthetic kicked oscillator

def kicked_edges(sensitivity, kicks, charge, offsets, stop, period=PERIOD):
    """Crossing times of series at fixed cycle offsets of an ideal oscillator kicked at `kicks`.

    The phase in cycles runs at 1/period and jumps by sensitivity(θ)·charge/2π at each kick,
    θ being the phase just before it.
    """
    starts, bases = [0.0], [0.0]
    for kick in kicks:
        before = bases[-1] + (kick - starts[-1]) / period
        theta = 2 * math.pi * (before % 1.0)
        starts.append(kick)
        bases.append(before + sensitivity(theta) * charge / (2 * math.pi))
    series = {}
    for name, offset in offsets.items():
        edges = []
        for n in range(int(stop / period) + 2):
            level = n + offset
            for k in range(len(starts)):
                end = starts[k + 1] if k + 1 < len(starts) else stop
                t = starts[k] + (level - bases[k]) * period
                if starts[k] <= t < end:
                    edges.append(t)
                    break
                if t < starts[k]:
                    # a forward jump carried the phase past the level: the edge comes at the kick
                    edges.append(starts[k])
                    break
        series[name] = np.array(edges)
    return series


def sine_isf(theta):
    return 2e13 + 6e13 * np.sin(theta)


def sine_kicks(count=24):
    start = 4.1 * PERIOD
    return start + PERIOD * noise_bench().KICK_SPACING * np.arange(count)


def noise_bench():
    return load_bench("noise")


OFFSETS = {"p0_rise": 0.0, "p0_fall": 0.5, "p4_rise": 0.5, "p2_rise": 0.25, "p2_fall": 0.77}


# eight nodes, each rising and falling, as the bench pools them
RING_OFFSETS = {f"p{k}_{edge}": (k / 8 + 0.5 * (edge == "fall")) % 1.0 for k in range(8) for edge in ("rise", "fall")}


def test_kick_shifts_recover_a_sine_isf():
    bench = noise_bench()
    kicks = sine_kicks(bench.KICKS)
    charge = 1e-15
    series = kicked_edges(sine_isf, kicks, charge, RING_OFFSETS, kicks[-1] + 3 * PERIOD)
    times, cycles, period = noise.edge_cycles(series, "p0_rise", kicks[0] - 10e-12)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    shift, theta = noise.kick_shifts(times, cycles, kicks, period, settle=bench.SETTLE)
    assert shift / charge == pytest.approx(sine_isf(theta), rel=1e-6, abs=1e8)

    # rms and dc of the interpolated ISF: sqrt(a² + b²/2) and a
    rms, dc = noise.rms_and_dc(noise.isf_grid(theta, shift / charge)[1])
    assert rms == pytest.approx(math.sqrt(2e13 ** 2 + 6e13 ** 2 / 2), rel=0.03)
    assert dc == pytest.approx(2e13, rel=0.1)


def test_kick_phase_counts_from_the_reference_rise():
    # a kick a quarter period after a p0 rise sits at π/2, whatever the other series
    kicks = np.array([4.25 * PERIOD, 6.0 * PERIOD + 0.6 * PERIOD])
    series = kicked_edges(lambda theta: 0.0, kicks, 1e-15, OFFSETS, 10 * PERIOD)
    times, cycles, period = noise.edge_cycles(series, "p0_rise", 4 * PERIOD)
    shift, theta = noise.kick_shifts(times, cycles, kicks, period, settle=0.2)
    assert theta == pytest.approx([math.pi / 2, 2 * math.pi * 0.6], abs=1e-6)
    assert shift == pytest.approx([0.0, 0.0], abs=1e-9)


def test_an_advancing_kick_reads_positive():
    kicks = np.array([4.3 * PERIOD])
    series = kicked_edges(lambda theta: 1e14, kicks, 1e-15, OFFSETS, 8 * PERIOD)
    times, cycles, period = noise.edge_cycles(series, "p0_rise", 4 * PERIOD)
    shift, _ = noise.kick_shifts(times, cycles, kicks, period, settle=0.2)
    assert shift[0] == pytest.approx(0.1, rel=1e-6)
    # the edges after it come early
    assert series["p0_rise"][5] < 5 * PERIOD


def test_isf_needs_edges_between_kicks():
    kicks = np.array([4.3 * PERIOD, 4.5 * PERIOD])
    series = kicked_edges(lambda theta: 0.0, kicks, 1e-15, {"p0_rise": 0.0}, 8 * PERIOD)
    times, cycles, period = noise.edge_cycles(series, "p0_rise", 4 * PERIOD)
    with pytest.raises(ValueError, match="fewer than four edges"):
        noise.kick_shifts(times, cycles, kicks, period, settle=0.2)


def test_edge_cycles_needs_its_reference():
    with pytest.raises(ValueError, match="no reference"):
        noise.edge_cycles({"p4_rise": np.arange(5) * PERIOD}, "p0_rise", 3 * PERIOD)


def test_isf_grid_rejects_mismatched_lengths():
    with pytest.raises(ValueError, match="phases"):
        noise.isf_grid([0.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0])


# ring phase noise

def test_ring_phase_noise_white_known_answer():
    f = np.array([1e5, 1e6])
    sensitivity = np.full(4, 5e13)
    white = np.full(4, 1e-23)
    flicker = np.zeros((4, 2))
    found = noise.ring_phase_noise(f, sensitivity, white, flicker, 8)
    assert found == pytest.approx(8 * 5e13 ** 2 * 1e-23 / (2 * math.pi * f) ** 2, rel=1e-12)


def test_flicker_goes_through_the_isf_mean_only():
    # a zero-mean ISF upconverts no flicker, a constant one all of it
    f = np.array([1e5])
    theta = 2 * math.pi * np.arange(8) / 8
    flicker = np.full((8, 1), 4e-22)
    odd = noise.ring_phase_noise(f, 5e13 * np.sin(theta), np.zeros(8), flicker, 1)
    even = noise.ring_phase_noise(f, np.full(8, 5e13), np.zeros(8), flicker, 1)
    assert odd[0] == pytest.approx(0.0, abs=1e-30)
    assert even[0] == pytest.approx(5e13 ** 2 * 4e-22 / (2 * math.pi * 1e5) ** 2, rel=1e-12)


def test_white_and_flicker_split():
    f = np.array([1e3, 1e4, 1e5, 1e6])
    density = np.sqrt(1e-24 + 1e-19 / f)
    white, excess = noise.white_and_flicker(f, density)
    assert white == pytest.approx(1e-24 + 1e-25, rel=1e-9)
    assert excess == pytest.approx(1e-19 / f - 1e-25, rel=1e-9)


# free-running ring at 1 MHz: L, power and figure of merit

def test_phase_noise_at_an_offset_between_points():
    # 1/f² from -90 dBc/Hz at 1 MHz, read between two grid points a decade either side
    f = np.array([1e5, 1e7])
    s_phi = 2e-9 * (1e6 / f) ** 2
    assert noise.phase_noise_dbc(f, s_phi, 1e6) == pytest.approx(-90.0, abs=1e-9)
    assert noise.phase_noise_dbc(f, s_phi, 1e5) == pytest.approx(-70.0, abs=1e-9)


@pytest.mark.parametrize("f, s_phi, offset, message", [
    ([1e5, 1e7], [2e-7, 2e-11], 2e7, "outside"),
    ([1e5, 1e7], [2e-7, 0.0], 1e6, "positive"),
    ([1e5, 1e7], [2e-7, float("nan")], 1e6, "NaN"),
    ([1e5, 1e7], [2e-7], 1e6, "at least 2"),
    ([1e7, 1e5], [2e-7, 2e-11], 1e6, "increasing"),
])
def test_phase_noise_at_an_offset_fails_on_bad_input(f, s_phi, offset, message):
    with pytest.raises(ValueError, match=message):
        noise.phase_noise_dbc(f, s_phi, offset)


def test_figure_of_merit_known_answer():
    # -(-90) + 20 log10(4 GHz / 1 MHz) - 10 log10(1 mW / 1 mW)
    assert noise.figure_of_merit(-90.0, 4e9, 1e6, 1e-3) == pytest.approx(162.0412, abs=1e-4)
    # twice the power costs 3.01 dB, twice the frequency gains 6.02
    assert noise.figure_of_merit(-90.0, 4e9, 1e6, 2e-3) == pytest.approx(159.0309, abs=1e-4)
    assert noise.figure_of_merit(-90.0, 8e9, 1e6, 1e-3) == pytest.approx(168.0618, abs=1e-4)
    # 6 dB more phase noise, 6 dB less merit
    assert noise.figure_of_merit(-84.0, 4e9, 1e6, 1e-3) == pytest.approx(156.0412, abs=1e-4)


@pytest.mark.parametrize("args, message", [
    ((-90.0, 4e9, 1e6, 0.0), "power must be positive"),
    ((-90.0, 4e9, 1e6, -1e-3), "power must be positive"),
    ((float("nan"), 4e9, 1e6, 1e-3), "phase noise must be finite"),
    ((-90.0, 4e9, 0.0, 1e-3), "offset must be positive"),
    ((-90.0, "4 GHz", 1e6, 1e-3), "must be a number"),
])
def test_figure_of_merit_fails_on_bad_input(args, message):
    with pytest.raises(ValueError, match=message):
        noise.figure_of_merit(*args)


def pulse_current(peak=200e-6, period=250e-12, periods=4, step=1e-12):
    """A supply current of peak for the first quarter of each period, else zero."""
    time = np.arange(0, periods * period + step / 2, step)
    return time, np.where(np.mod(time, period) < period / 4, peak, 0.0)


def test_mean_power_over_whole_periods():
    # 200 µA a quarter of the time at 0.7 V: 35 µW
    time, current = pulse_current()
    found = noise.mean_power(time, current, 0.7, 0.0, 500e-12)
    assert found == pytest.approx(35e-6, rel=0.02)
    # the window's ends between samples count
    assert noise.mean_power(time, current, 0.7, 250.5e-12, 750.5e-12) == pytest.approx(35e-6, rel=0.02)


@pytest.mark.parametrize("change, message", [
    (lambda t, i: (t, -i, 0.7, 0.0, 500e-12), "not a positive power"),
    (lambda t, i: (t, i, 0.7, 0.0, 2e-9), "outside the run"),
    (lambda t, i: (t, i, 0.7, 500e-12, 0.0), "outside the run"),
    (lambda t, i: (t, i[:-1], 0.7, 0.0, 500e-12), "currents for"),
    (lambda t, i: (t, np.where(t > 1e-10, np.nan, i), 0.7, 0.0, 500e-12), "NaN"),
    (lambda t, i: (t, i, 0.0, 0.0, 500e-12), "supply voltage must be positive"),
])
def test_mean_power_fails_on_bad_input(change, message):
    # ngspice's own sign (current into the source's + terminal) must fail, not read as power
    with pytest.raises(ValueError, match=message):
        noise.mean_power(*change(*pulse_current()))


# loop transfers

ICP, KVCO, RATIO, DELAY = 60e-6, 4e9, 16, 2.3e-9


def test_ring_transfer_at_unity_gain():
    # |1 + G| = 2 sin(PM/2) where |G| = 1
    fc, margin = model.loop_figures(ICP, KVCO, RATIO, DELAY, Filter())
    found = noise.ring_transfer(np.array([fc]), ICP, KVCO, RATIO, DELAY, Filter())[0]
    assert found == pytest.approx(1 / (2 * math.sin(math.radians(margin) / 2)) ** 2, rel=1e-6)


def test_transfers_far_from_the_bandwidth():
    low, high = np.array([1e3]), np.array([1e10])
    assert noise.input_transfer(low, ICP, KVCO, RATIO, DELAY, Filter())[0] == pytest.approx(RATIO ** 2, rel=1e-3)
    assert noise.ring_transfer(high, ICP, KVCO, RATIO, 0.0, Filter())[0] == pytest.approx(1.0, rel=1e-3)
    assert noise.ring_transfer(low, ICP, KVCO, RATIO, DELAY, Filter())[0] < 1e-6
    # far above the loop, a vctrl voltage modulates the free ring: (Kvco/f)²
    assert noise.vctrl_transfer(high, ICP, KVCO, RATIO, 0.0, Filter())[0] == pytest.approx((KVCO / 1e10) ** 2,
                                                                                           rel=1e-3)


# jitter

def test_flat_spectrum_jitter():
    f = noise.log_grid(1e4, 1e8)
    s_phi = np.full(f.size, 1e-14)
    expected = math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * 4e9)
    assert noise.rms_jitter(f, s_phi, 4e9) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_jitter():
    f = noise.log_grid(1e4, 1e8)
    s_phi = 1e-2 / f ** 2
    expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 3e9)
    assert noise.rms_jitter(f, s_phi, 3e9) == pytest.approx(expected, rel=2e-3)


def test_jitter_rejects_bad_spectra():
    f = noise.log_grid(1e4, 1e8)
    with pytest.raises(ValueError, match="negative"):
        noise.rms_jitter(f, -np.ones(f.size), 4e9)
    with pytest.raises(ValueError, match="densities"):
        noise.rms_jitter(f, np.ones(3), 4e9)


def test_shares():
    found = noise.shares({"a": 3e-12, "b": 4e-12})
    assert found == pytest.approx({"a": 36.0, "b": 64.0})


def test_worst_ratio_in_both_orders():
    bench = noise_bench()
    assert bench.worst({12: 1e-12, 14: 3e-12, 16: 2e-12}) == (14, 3e-12)
    assert bench.worst({16: 3e-12, 14: 1e-12, 12: 2e-12}) == (16, 3e-12)


# spectra read from ngspice

def test_read_noise():
    f, density = noise.read_noise(CASES / "flat_floor.txt")
    assert f == pytest.approx([1e3, 1e4, 1e5, 1e6])
    assert density[-1] == pytest.approx(5e-12)


@pytest.mark.parametrize("name, message", [("missing.txt", "can't read"), ("garbled.txt", "can't read"),
                                           ("two_spectra.txt", "columns")])
def test_read_noise_fails_on_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        noise.read_noise(CASES / name)


# phase noise plot's table

def test_plot_reads_its_table():
    plot = load_script("phase_noise_plot")
    offsets, columns = plot.read_spectra(CASES / "phase_noise_16.csv")
    assert offsets == [1e4, 1e5, 1e6]
    assert columns["ring"] == [-90.0, -100.0, -110.0]


@pytest.mark.parametrize("name, message", [("missing.csv", "no phase noise table"),
                                           ("phase_noise_garbled.csv", "unreadable"),
                                           ("phase_noise_short_row.csv", "fields")])
def test_plot_fails_on_bad_tables(name, message):
    plot = load_script("phase_noise_plot")
    with pytest.raises(ValueError, match=message):
        plot.read_spectra(CASES / name)


def test_written_tables_read_back(tmp_path):
    # every source name, commas and all, must survive the tables
    bench = noise_bench()
    plot = load_script("phase_noise_plot")
    grid = np.array([1e4, 1e5])
    spectra = {name: np.array([2e-10, 2e-12]) for name in bench.SOURCES}
    jitter = {name: 1e-12 for name in bench.SOURCES}
    bench.write_tables(tmp_path, grid, {16: {"spectra": spectra, "free": np.array([2e-8, 2e-10]),
                                             "jitter": jitter, "total": 2e-12}})
    offsets, columns = plot.read_spectra(tmp_path / "phase_noise_16.csv")
    assert offsets == [1e4, 1e5]
    assert set(columns) == {"free-running ring", *bench.SOURCES}
    assert columns["ring"] == pytest.approx([-100.0, -120.0])
    rows = (tmp_path / "noise_sources.csv").read_text().splitlines()
    assert len(rows) == 1 + len(bench.SOURCES) + 1


def test_glitch_pairs_are_dropped():
    # a kick on the falling edge at 1.5 periods: down, back up, down again
    rises = np.array([0.0, 1.0, 1.515, 2.0]) * PERIOD
    falls = np.array([0.5, 1.5, 1.53, 2.5]) * PERIOD
    kept_rises, kept_falls = noise.drop_glitches(rises, falls, 0.2 * PERIOD)
    assert kept_rises == pytest.approx(np.array([0.0, 1.0, 2.0]) * PERIOD)
    assert kept_falls == pytest.approx(np.array([0.5, 1.53, 2.5]) * PERIOD)
    clean_rises, clean_falls = noise.drop_glitches(kept_rises, kept_falls, 0.2 * PERIOD)
    assert clean_rises == pytest.approx(kept_rises) and clean_falls == pytest.approx(kept_falls)


def test_a_repeated_edge_fails():
    edges = np.array([0.0, 1.0, 2.0, 2.04, 3.0, 4.0]) * PERIOD
    with pytest.raises(ValueError, match="skips or repeats"):
        noise.edge_cycles({"p0_rise": np.arange(6) * PERIOD, "p1_rise": edges + 0.1 * PERIOD}, "p0_rise",
                          2.5 * PERIOD)


# edges of driven cells

def edge_elements():
    subckts = noise.parse_subckts((CASES / "edge_cells.sp").read_text())
    return noise.flatten(subckts, "chain", "xc", ["vdd", "0", "a", "en", "z"])


def test_flatten_names_nodes_as_ngspice_does():
    elements = edge_elements()
    names = {name for _, name, _ in elements}
    assert "xc.xg.nmna" in names and "xc.x1.nmp" in names and "xc.rd" in names
    nodes = {node for _, _, pins in elements for node in pins}
    assert {"a", "en", "z", "xc.g", "xc.gd", "xc.m", "xc.xg.mid"} <= nodes
    # the continuation line of X1 joins its ports
    assert ("m", "xc.x1.nmn", ["xc.m", "xc.gd", "0", "0"]) in elements


def test_flatten_fails_on_bad_netlists():
    subckts = noise.parse_subckts((CASES / "edge_cells.sp").read_text())
    with pytest.raises(ValueError, match="ports"):
        noise.flatten(subckts, "inv", "xi", ["vdd", "0", "a"])
    with pytest.raises(ValueError, match="no subcircuit"):
        noise.flatten(subckts, "nor2", "xi", ["vdd", "0", "a", "b", "y"])
    with pytest.raises(ValueError, match="no .ends"):
        noise.parse_subckts((CASES / "edge_unclosed.sp").read_text())


def test_stage_inputs_follow_the_stack():
    elements = edge_elements()
    rails = {"vdd", "0"}
    # the NAND's output moves with both gates, through the stack node. A resistor works both
    # ways, so its far end counts too, and the tracer's time order decides.
    assert noise.stage_inputs(elements, "xc.g", rails) == {"a", "en", "xc.gd"}
    # a node behind a resistor moves with the resistor's far end
    assert noise.stage_inputs(elements, "xc.gd", rails) == {"xc.g"}
    assert noise.stage_inputs(elements, "z", rails) == {"xc.m"}


def test_trace_takes_the_last_input_to_switch():
    inputs = {"z": {"m"}, "m": {"g"}, "g": {"a", "en"}}
    crossings = {"a": [1.00e-9], "en": [0.50e-9, 0.99e-9], "g": [1.02e-9], "m": [1.04e-9], "z": [1.06e-9]}
    path = noise.trace_edge(crossings, inputs, "z", 1.06e-9, {"a", "en"}, 100e-12)
    assert [node for node, _ in path] == ["z", "m", "g"]
    assert path[-1][1] == pytest.approx(1.02e-9)
    # swapped, en switching last makes it the cause, and a stop node ends the path either way
    crossings["en"], crossings["a"] = [1.00e-9], [0.99e-9]
    assert len(noise.trace_edge(crossings, inputs, "z", 1.06e-9, {"a", "en"}, 100e-12)) == 3


def test_trace_fails_without_a_cause():
    inputs = {"z": {"m"}, "m": {"a"}}
    crossings = {"m": [1.04e-9], "a": [0.5e-9]}
    with pytest.raises(ValueError, match="no input of m"):
        noise.trace_edge(crossings, inputs, "z", 1.06e-9, {"a"}, 100e-12)


def test_slew_of_a_ramp():
    time = np.linspace(0, 100e-12, 101)
    assert noise.slew_at(time, 0.7 * time / 20e-12, 50.5e-12) == pytest.approx(0.7 / 20e-12, rel=1e-9)
    assert noise.slew_at(time, 0.7 - 0.7 * time / 40e-12, 10.5e-12) == pytest.approx(0.7 / 40e-12, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        noise.slew_at(time, time, 200e-12)


def lorentzian(f, floor, pole):
    return np.sqrt(floor / (1 + (f / pole) ** 2))


def test_timing_density_folds_a_lorentzian():
    # sampled at fs, the single-sided density near 0 is S0·(π·fp/fs)·coth(π·fp/fs)
    f = np.logspace(3, 13, 1001)
    floor, pole, fs, slew = 1e-16, 10e9, 4e9, 3e10
    found = noise.timing_density(np.array([1e4, 1e6]), f, lorentzian(f, floor, pole), slew, fs)
    x = math.pi * pole / fs
    assert found == pytest.approx(floor * x / math.tanh(x) / slew ** 2, rel=0.01)
    # twice the slew, a quarter of the density
    assert noise.timing_density(np.array([1e4]), f, lorentzian(f, floor, pole), 2 * slew, fs)[0] == \
        pytest.approx(found[0] / 4, rel=1e-9)


def test_timing_density_keeps_flicker_below_the_sample_rate():
    f = np.logspace(3, 13, 1001)
    density = np.sqrt(1e-12 / f + 1e-20 / (1 + (f / 1e10) ** 2))
    found = noise.timing_density(np.array([1e4]), f, density, 1.0, 4e9)
    assert found[0] > 1e-12 / 1e4


def test_timing_density_needs_a_long_sweep():
    f = np.logspace(3, 10, 71)
    with pytest.raises(ValueError, match="before the node's noise has fallen"):
        noise.timing_density(np.array([1e4]), f, lorentzian(f, 1e-16, 10e9), 3e10, 4e9)
    with pytest.raises(ValueError, match="below the sample rate"):
        noise.timing_density(np.array([1e4]), f[:50], lorentzian(f[:50], 1e-16, 10e9), 3e10, 4e9)
    with pytest.raises(ValueError, match="half the sample rate"):
        noise.timing_density(np.array([3e9]), f, lorentzian(f, 1e-16, 10e9), 3e10, 4e9)


# the ring fit, shared with the settle bench

def ring_frequency(band, vctrl):
    return 4e9 * ((13 + band) / 22) ** 0.9 * (1 + 1.4 * (vctrl - 0.35))


def fake_ngspice(decks):
    """A stand-in for run_deck: records each deck and writes a sine ring at ring_frequency."""
    import re

    def run(text, run_dir, name, **_):
        decks.append((name, text.replace(str(run_dir), "RUN")))
        if name == "preset":
            return "preset_mv = 350.0\n"
        levels, vctrl, stop = {}, None, None
        for line in text.splitlines():
            if match := re.match(r"(?:alter )?v(b\d) (?:b\d 0 |dc=)(\S+)", line):
                levels[match.group(1)] = float(match.group(2))
            elif match := re.match(r"alter vvctrl dc=(\S+)", line):
                vctrl = float(match.group(1))
            elif match := re.match(r"tran \S+ (\S+)", line):
                stop = float(match.group(1))
            elif match := re.match(r"wrdata (\S+)", line):
                band = sum((levels[f"b{k}"] > 0.35) << k for k in range(4))
                f = ring_frequency(band, vctrl)
                t = np.arange(0, stop, 1e-12)
                phases = [0.35 + 0.35 * np.sin(2 * math.pi * f * t - k * math.pi / 4) for k in range(8)]
                fb = 0.35 + 0.35 * np.sin(2 * math.pi * f / 16 * t - 2.356)
                np.savetxt(Path(run_dir) / match.group(1), np.column_stack([c for wave in phases + [fb] for c in (t, wave)]))
        return ""
    return run


def test_noise_fit_runs_the_settle_benchs_fit(tmp_path, monkeypatch):
    bench = noise_bench()
    decks = []
    monkeypatch.setattr(bench.ring_fit, "run_deck", fake_ngspice(decks))
    from datring.spice import CORNERS
    fit = bench.ring_fit.fit_ring(CORNERS["tt"], tmp_path / "settle")
    settle_decks = list(decks)
    decks.clear()
    preset, points = bench.operating_points(CORNERS["tt"], tmp_path / "noise")
    # the same preset and ring fit decks, and the same pick at N = 16
    assert [name for name, _ in decks] == ["preset", "knots"]
    assert decks == settle_decks[:2]
    assert preset == pytest.approx(0.35)
    assert (points[16]["band"], points[16]["trim"]) == (fit["band"], fit["trim"])
    assert points[16]["vctrl"] == pytest.approx(fit["lock_estimate"])
    # Kvco is f·dlog f/dV at the lock point: 4 GHz·1.4/V on the synthetic ring
    assert points[16]["kvco"] == pytest.approx(4e9 * 1.4, rel=0.02)
    assert points[12]["band"] < points[14]["band"] < points[16]["band"]


def test_the_drawn_cells_flatten_and_trace(tmp_path):
    # the bench's own cells, as the bench reads them by hand
    bench = noise_bench()
    from datring.spice import CORNERS
    for name in ("divider", "pfd", "phase_buffer"):
        elements, nodes, rails = bench.cell_nodes(CORNERS["tt"], tmp_path, name)
        assert elements and all(kind in "mrc" for kind, _, _ in elements)
    elements, nodes, rails = bench.cell_nodes(CORNERS["tt"], tmp_path, "phase_buffer")
    assert noise.stage_inputs(elements, "ph0", rails) == {"xph0.x", "pd"}
    assert noise.stage_inputs(elements, "xph0.x", rails) == {"p0"}
    elements, nodes, rails = bench.cell_nodes(CORNERS["tt"], tmp_path, "divider")
    assert {"fb", "tap0", "xdiv.half"} <= set(nodes) and "vdiv" not in nodes


def test_pfd_paths_drop_the_common_reset():
    bench = noise_bench()
    up_rise, dn_rise = [("up", 2.0), ("u", 1.9)], [("dn", 2.1), ("d", 2.0)]
    up_fall = [("up", 2.3), ("u", 2.25), ("rd", 2.2), ("u", 1.9)]
    dn_fall = [("dn", 2.31), ("d", 2.26), ("rd", 2.2), ("u", 1.9)]
    found = bench.pfd_paths(up_rise, dn_rise, up_fall, dn_fall)
    # u falls on up's path only, while rd and u's rise move both falls alike
    assert sorted(found) == sorted(up_rise + dn_rise + [("up", 2.3), ("u", 2.25), ("dn", 2.31), ("d", 2.26)])


# the architecture's jitter budget

BUDGET_SOURCES = {"ring": 1.5e-12, "vi_stage and bias": 2.3e-12, "pump with bias and cp_buffer": 0.6e-12,
                  "loop filter resistor": 0.8e-12, "reference": 0.12e-12, "divider": 0.06e-12,
                  "pfd": 0.15e-12, "phase buffer": 0.03e-12}


def test_budget_rows_group_and_sum():
    rows = {line: (value, limit, excess) for line, value, limit, excess in noise.budget_rows(BUDGET_SOURCES)}
    assert rows["starving current path"] == pytest.approx((2.3e-12, 2.4e-12, 0.0))
    assert rows["ring devices"] == pytest.approx((1.5e-12, 2.0e-12, 0.0))
    # sqrt(0.36 + 0.64) = 1.0 ps against 1.2
    assert rows["pump, cp_buffer and filter resistor"] == pytest.approx((1.0e-12, 1.2e-12, 0.0))
    assert rows["divider, PFD and phase buffers"][0] == pytest.approx(math.sqrt(0.06 ** 2 + 0.15 ** 2 + 0.03 ** 2) * 1e-12)
    # the reference is over its 0.1 ps line by 0.02 ps
    assert rows["reference"] == pytest.approx((0.12e-12, 0.1e-12, 0.02e-12))
    total = math.sqrt(sum(value ** 2 for value in BUDGET_SOURCES.values()))
    assert rows["sum of squares"] == pytest.approx((total, 3.4e-12, 0.0))


def test_budget_rows_excess_on_either_line():
    for source, line in (("ring", "ring devices"), ("vi_stage and bias", "starving current path")):
        jitters = dict(BUDGET_SOURCES, **{source: 3.0e-12})
        rows = {name: excess for name, _, _, excess in noise.budget_rows(jitters)}
        assert rows[line] > 0.5e-12
        other = "starving current path" if line == "ring devices" else "ring devices"
        assert rows[other] == 0.0


def test_budget_rows_bad_sources():
    missing = {name: value for name, value in BUDGET_SOURCES.items() if name != "pfd"}
    extra = dict(BUDGET_SOURCES, lanes=1e-13)
    for bad in (missing, extra, dict(BUDGET_SOURCES, ring=float("nan")), dict(BUDGET_SOURCES, ring=-1e-12)):
        with pytest.raises(ValueError):
            noise.budget_rows(bad)
