"""Known-answer tests for the mismatch bench's draws, netlist copies and measurements."""
import shutil
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

from datring import units

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
PS = 1e-12
VDD = 0.7
STOP = 1.2e-9

mismatch = load_bench("mismatch")
SimulationError = mismatch.SimulationError


def good_run():
    return mismatch.read_run(CASES / "good.txt", STOP)


# spacing and duty on made-up eight-phase edges

def test_late_phase_reads_its_skew_on_both_pairs():
    time, phases, _ = good_run()
    errors, duty, frequency = mismatch.cycle_figures(time, phases, VDD)
    pairs = mismatch.systematic_spacing(errors)
    # phase 3 is 2 ps late: pair 2-3 is 2 ps long and pair 3-4 2 ps short
    assert pairs[2] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert pairs[3] == pytest.approx(-2 * PS, abs=0.01 * PS)
    others = np.delete(pairs, [2, 3])
    assert np.all(np.abs(others) < 0.01 * PS)
    assert mismatch.worst_spacing(errors) == pytest.approx(2 * PS, abs=0.01 * PS)
    assert frequency == pytest.approx(4e9, rel=1e-6)


def test_duty_of_each_phase():
    time, phases, _ = good_run()
    _, duty, _ = mismatch.cycle_figures(time, phases, VDD)
    assert duty[5] == pytest.approx(47.0, abs=0.01)
    assert np.delete(duty, 5) == pytest.approx(np.full(7, 50.0), abs=0.01)


def test_swapped_phases_read_as_a_large_error():
    time, phases, _ = good_run()
    swapped = phases[:, [0, 1, 2, 4, 3, 5, 6, 7]]
    errors, _, _ = mismatch.cycle_figures(time, swapped, VDD)
    assert mismatch.worst_spacing(errors) > 20 * PS


def test_cycle_figures_need_eight_phases():
    time, phases, _ = good_run()
    with pytest.raises(ValueError):
        mismatch.cycle_figures(time, phases[:, :7], VDD)


def window(start):
    """The good run from `start` on, as a run that starts mid-cycle."""
    time, phases, _ = good_run()
    keep = time >= start
    return time[keep], phases[keep]


@pytest.mark.parametrize("start", [100e-12, 120e-12, 200e-12])
def test_a_cycle_from_a_later_phase_reads_the_same_pairs(start):
    # from 100 ps the cycle starts at the late phase 3, from 120 and 200 ps after it
    time, phases = window(start)
    errors, duty, frequency = mismatch.cycle_figures(time, phases, VDD)
    assert errors.shape == (1, 8)
    assert errors[0, 2] == pytest.approx(2 * PS, abs=0.01 * PS)
    assert errors[0, 3] == pytest.approx(-2 * PS, abs=0.01 * PS)
    assert np.all(np.abs(np.delete(errors[0], [2, 3])) < 0.01 * PS)
    assert duty[5] == pytest.approx(47.0, abs=0.01)
    assert frequency == pytest.approx(4e9, rel=1e-6)


def test_a_phase_high_at_the_start_reads_its_duty_from_the_low_pulse():
    # phase 5 is high from 166 to 284 ps, so from 200 ps its first pulse is low
    time, phases = window(200e-12)
    assert phases[0, 5] == pytest.approx(VDD)
    duty = mismatch.pulse_duty(time, phases, VDD, 250e-12)
    assert duty[5] == pytest.approx(47.0, abs=0.01)
    assert np.delete(duty, 5) == pytest.approx(np.full(7, 50.0), abs=0.01)


def test_duty_scales_with_the_period_given():
    time, phases, _ = good_run()
    duty = mismatch.pulse_duty(time, phases, VDD, 125e-12)
    assert duty[0] == pytest.approx(100.0, abs=0.01)


def test_a_run_shorter_than_a_cycle_fails():
    time, phases = window(0.0)
    keep = time < 200e-12
    with pytest.raises(ValueError):
        mismatch.cycle_figures(time[keep], phases[keep], VDD)


def test_a_phase_without_its_edge_fails():
    time, phases = window(0.0)
    stuck = phases.copy()
    # phase 4 first rises at 885 ps, far from its place in the cycle from 10 ps
    stuck[time < 700e-12, 4] = 0.0
    with pytest.raises(ValueError, match="phase 4"):
        mismatch.cycle_figures(time, stuck, VDD)
    stuck[:, 4] = 0.0
    with pytest.raises(ValueError):
        mismatch.cycle_figures(time, stuck, VDD)


def test_pulse_duty_needs_a_whole_pulse_and_a_period():
    time, phases = window(0.0)
    flat = phases.copy()
    flat[:, 2] = 0.0
    with pytest.raises(ValueError):
        mismatch.pulse_duty(time, flat, VDD, 250e-12)
    for period in (0.0, -250e-12, float("nan")):
        with pytest.raises(ValueError):
            mismatch.pulse_duty(time, phases, VDD, period)


# worst over pairs and seeds, in both orders

@pytest.mark.parametrize("errors", [[[1 * PS, -3 * PS]], [[-3 * PS, 1 * PS]], [[-3 * PS], [1 * PS]]])
def test_worst_spacing_is_the_largest_magnitude(errors):
    assert mismatch.worst_spacing(errors) == pytest.approx(3 * PS)


def test_worst_spacing_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        mismatch.worst_spacing([])
    with pytest.raises(ValueError):
        mismatch.worst_spacing([[1 * PS, np.nan]])


def rows(seeds):
    table = {1: (1.2, 48.5, 51.0), 2: (2.1, 47.5, 50.2), 3: (0.7, 49.0, 52.5)}
    return [{"seed": seed, "spacing_ps": table[seed][0], "duty_min_pct": table[seed][1],
             "duty_max_pct": table[seed][2], "frequency_ghz": 4.0} for seed in seeds]


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_summary_takes_the_worst_seed_in_any_order(order):
    figures = mismatch.summary(rows(order), seeds=(1, 2, 3))
    assert figures == {"spacing_error_ps": 2.1, "samples": 3, "duty_min_pct": 47.5, "duty_max_pct": 52.5}


def test_summary_fails_on_a_missing_seed():
    with pytest.raises(SimulationError):
        mismatch.summary(rows((1, 3)), seeds=(1, 2, 3))
    with pytest.raises(SimulationError):
        mismatch.summary(rows((1, 2, 3, 3)), seeds=(1, 2, 3))


def test_the_bench_runs_twenty_fixed_seeds():
    assert len(set(mismatch.SEEDS)) == 20
    assert mismatch.SIGMA == pytest.approx(0.010)


# offset draws

def test_draw_repeats_for_a_seed_and_differs_between_seeds():
    first = mismatch.draw(1101, 50)
    assert np.array_equal(first, mismatch.draw(1101, 50))
    assert not np.allclose(first, mismatch.draw(1102, 50))


def test_draw_has_the_stated_sigma():
    values = mismatch.draw(7, 20000)
    assert np.std(values) == pytest.approx(0.010, rel=0.03)
    assert abs(np.mean(values)) < 0.0005


def test_draw_refuses_no_device_or_a_bad_sigma():
    with pytest.raises(ValueError):
        mismatch.draw(1, 0)
    with pytest.raises(ValueError):
        mismatch.draw(1, 5, sigma=-0.01)


# netlist copies

LIBRARY = """
.subckt cell vdd vss a y
Nup y a vdd vdd pmos_rvt l=20n nfin=2
Ndown y a vss vss nmos_rvt l=20n nfin=2
Cw y vss {0.15f*wire_scale}
.ends
.subckt pair vdd vss a y
x1 vdd vss a m cell
x2 vdd vss m
+ y cell
.ends
.subckt load a vss
C1 a vss {1f*cap_scale}
.ends
"""


def test_every_device_of_every_instance_gets_its_own_offset():
    library = mismatch.subcircuits(LIBRARY)
    offsets = [0.001, 0.002, 0.003, 0.004, 0.005, 0.006, 0.007, 0.008]
    copier = mismatch.Copier(library, ["cell"], offsets)
    top = copier.top(["xa vdd 0 in mid pair", "xb vdd 0 mid out pair", "xl out 0 load"])
    assert top == ["xa vdd 0 in mid pair__xa", "xb vdd 0 mid out pair__xb", "xl out 0 load"]
    assert copier.devices == ["xa.x1.nup", "xa.x1.ndown", "xa.x2.nup", "xa.x2.ndown",
                              "xb.x1.nup", "xb.x1.ndown", "xb.x2.nup", "xb.x2.ndown"]
    text = "\n".join(copier.definitions)
    for device, offset in zip(copier.devices, offsets):
        cell = "cell__" + "_".join(device.split(".")[:2])
        block = text.split(f".subckt {cell} ")[1].split(".ends")[0]
        name = "Nup" if device.endswith("nup") else "Ndown"
        assert f"{name} " in block and f"delvtrand={offset:g}" in block
    # wire loads and device-free levels are left alone
    assert "Cw y vss {0.15f*wire_scale}" in text
    assert "load__" not in text


def test_nominal_copies_carry_no_offset():
    copier = mismatch.Copier(mismatch.subcircuits(LIBRARY), ["cell"])
    copier.top(["xa vdd 0 in mid pair"])
    assert len(copier.devices) == 4
    assert "delvtrand" not in "\n".join(copier.definitions)


def test_copies_fail_on_too_few_offsets_or_an_offset_already_there():
    with pytest.raises(mismatch.NetlistError):
        mismatch.Copier(mismatch.subcircuits(LIBRARY), ["cell"], [0.001] * 3).top(["xa vdd 0 in mid pair"])
    marked = LIBRARY.replace("nfin=2\nNdown", "nfin=2 delvtrand=0.01\nNdown")
    with pytest.raises(mismatch.NetlistError):
        mismatch.Copier(mismatch.subcircuits(marked), ["cell"], [0.001] * 4).top(["xa vdd 0 in mid pair"])


@pytest.mark.parametrize("text", [".subckt cell a\nN1 a a a a nmos_rvt\n",
                                  ".ends\n",
                                  ".subckt cell a\n.ends\n.subckt cell a\n.ends\n"])
def test_garbled_library_fails(text):
    with pytest.raises(mismatch.NetlistError):
        mismatch.subcircuits(text)


def test_missing_cell_fails():
    with pytest.raises(mismatch.NetlistError):
        mismatch.Copier(mismatch.subcircuits(LIBRARY), ["nocell"])


# wave files

def test_wave_file_reads_every_probe():
    time, phases, detect = good_run()
    assert phases.shape[1] == 8 and detect.shape[1] == 4
    assert time[-1] == pytest.approx(STOP)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        mismatch.read_run(tmp_path / "mismatch_seed_1101_1.txt", STOP)


def test_truncated_wave_file_fails():
    with pytest.raises(SimulationError):
        mismatch.read_run(CASES / "truncated.txt", STOP)


def test_garbled_wave_file_fails():
    with pytest.raises(SimulationError):
        mismatch.read_run(CASES / "garbled.txt", STOP)


def test_wave_file_with_text_fails(tmp_path):
    path = tmp_path / "bad.txt"
    shutil.copy(CASES / "good.txt", path)
    with path.open("a") as handle:
        handle.write("1.2e-09 nan\n")
    with pytest.raises((SimulationError, ValueError)):
        mismatch.read_run(path, STOP)


# latch breaker margin

def test_detect_margin_known_answer():
    _, _, detect = good_run()
    # stage 2 dips to 0.50 V; with a 0.26 V threshold the kick turns on below 0.44 V
    margin = mismatch.detect_margin(detect, VDD, [0.26] * 4)
    assert margin == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("thresholds, expected", [([0.26, 0.30, 0.26, 0.26], 0.06), ([0.30, 0.26, 0.26, 0.22], 0.02)])
def test_detect_margin_takes_the_worst_stage(thresholds, expected):
    detect = np.array([[0.55, 0.55, 0.50, 0.55], [0.55, 0.55, 0.55, 0.50]])
    assert mismatch.detect_margin(detect, VDD, thresholds) == pytest.approx(expected, abs=1e-9)


def test_detect_margin_needs_a_threshold_a_stage():
    with pytest.raises(ValueError):
        mismatch.detect_margin(np.full((3, 4), 0.55), VDD, [0.26] * 3)


def test_kick_thresholds_read_and_missing():
    output = "\n".join(f"@n.xvco.xs{k}.nkick[vth] = -2.{60 + k}000e-01" for k in range(4))
    assert mismatch.kick_thresholds(output) == pytest.approx([0.260, 0.261, 0.262, 0.263])
    with pytest.raises(SimulationError):
        mismatch.kick_thresholds(output.rsplit("\n", 1)[0])


# snapshot

def test_snapshot_holds_the_ring_and_guesses_the_bias():
    text = "* snapshot\n.ic v(vdd) = 0.7\n.ic v(fb) = 0\n.ic v(xvco.vbn) = 0.445\n.ic v(iref) = 0.36\n"
    text += "".join(f".ic v(p{k}) = {0.1 * k:g}\n" for k in range(8))
    lines = mismatch.snapshot_lines(text)
    held = " ".join(line for line in lines if line.startswith(".ic"))
    guessed = " ".join(line for line in lines if line.startswith(".nodeset"))
    assert "v(p3)=0.3" in held and "v(fb)=0" in held and "vdd" not in held
    assert "v(xvco.vbn)=0.445" in guessed and "v(iref)=0.36" in guessed and "vbn" not in held


@pytest.mark.parametrize("line", [".ic v(p0) 0.3", ".ic v(p0) = nan", "v(p0) = 0.3"])
def test_garbled_snapshot_fails(line):
    text = "".join(f".ic v(p{k}) = 0.1\n" for k in range(1, 8)) + ".ic v(fb) = 0\n" + line + "\n"
    with pytest.raises(SimulationError):
        mismatch.snapshot_lines(text)


def test_snapshot_without_the_ring_fails():
    with pytest.raises(SimulationError):
        mismatch.snapshot_lines(".ic v(fb) = 0\n")


# bringing a seed to the target

def binary_count(always_on=13):
    weights = {(bit, True): 2 ** bit for bit in range(4)}
    return units.UnitCount({"rn": units.Rail("rn", always_on, weights)})


def model_ring(band, vctrl, scale):
    """f that follows the units and rises as exp(1.3 V^-1 x vctrl), scaled by a seed's bias."""
    return scale * 4e9 / 22 * binary_count().units(band) * np.exp(1.3 * (vctrl - 0.357))


@pytest.mark.parametrize("scale", [1.25, 0.8])
def test_first_step_picks_the_band_nearest_home(scale):
    count = binary_count()
    first = model_ring(9, 0.357, scale)
    band, vctrl = mismatch.next_point([(9, 0.357, first)], count.units, 1.3, 0.357, 0.2, 0.5)
    # a fast seed moves down in band and a slow one up, and lands on the target
    assert (band < 9) if scale > 1 else (band > 9)
    assert model_ring(band, vctrl, scale) == pytest.approx(4e9, rel=1e-9)
    assert 0.2 <= vctrl <= 0.5


def test_secant_on_the_same_band_uses_the_measured_slope():
    count = binary_count()

    def ring(band, vctrl):
        return 4e9 / 22 * count.units(band) * np.exp(2.0 * (vctrl - 0.357))

    points = [(9, 0.30, ring(9, 0.30)), (9, 0.33, ring(9, 0.33))]
    band, vctrl = mismatch.next_point(points, count.units, 1.3, 0.357, 0.2, 0.5)
    assert band == 9
    assert vctrl == pytest.approx(0.357, abs=1e-9)


def test_no_band_in_the_window_fails():
    count = binary_count()
    with pytest.raises(SimulationError):
        mismatch.next_point([(15, 0.45, 1e9)], count.units, 1.3, 0.357, 0.2, 0.5)
    # a second run on band 15 at the top of the window still too slow
    with pytest.raises(SimulationError):
        mismatch.next_point([(9, 0.357, 2e9), (15, 0.5, 3e9)], count.units, 1.3, 0.357, 0.2, 0.5)


@pytest.mark.parametrize("frequency, expected", [(9.43e9, 0.414), (1.0e9, 0.494)])
def test_later_steps_are_limited(frequency, expected):
    count = binary_count()
    band, vctrl = mismatch.next_point([(9, 0.357, 2.78e9), (15, 0.454, frequency)], count.units, 1.3,
                                      0.357, 0.2, 0.5)
    assert band == 15
    assert vctrl == pytest.approx(expected)


def test_band_moves_by_one_from_the_window_edge():
    count = binary_count()
    assert mismatch.next_point([(9, 0.357, 5e9), (5, 0.2, 4.5e9)], count.units, 1.3,
                               0.357, 0.2, 0.5) == (4, 0.2)
    assert mismatch.next_point([(9, 0.357, 3e9), (12, 0.5, 3.5e9)], count.units, 1.3,
                               0.357, 0.2, 0.5) == (13, 0.5)


def test_tuning_slope_from_the_fit():
    fit = {"vctrl": [0.30, 0.35, 0.40], "f": [4e9 * np.exp(1.3 * (v - 0.35)) for v in (0.30, 0.35, 0.40)]}
    assert mismatch.tuning_slope(fit) == pytest.approx(1.3)
    with pytest.raises(SimulationError):
        mismatch.tuning_slope({"vctrl": [0.30, 0.40], "f": [4.1e9, 4.0e9]})


# frequency from all phases, for a seed's tuning runs

def test_ring_frequency_from_every_phase_in_any_order():
    time, phases, _ = good_run()
    assert mismatch.ring_frequency(time, phases, VDD) == pytest.approx(4e9, rel=0.01)
    shuffled = phases[:, [5, 2, 7, 0, 3, 6, 1, 4]]
    assert mismatch.ring_frequency(time, shuffled, VDD) == pytest.approx(4e9, rel=0.01)


def test_ring_frequency_reads_a_ring_at_half_the_rate():
    time, phases, _ = good_run()
    # every other sample at doubled times: the same waves at 2 GHz
    assert mismatch.ring_frequency(2 * time, phases, VDD) == pytest.approx(2e9, rel=0.01)


def test_ring_frequency_needs_three_edges():
    time, phases, _ = good_run()
    short = time < 40e-12
    with pytest.raises(ValueError):
        mismatch.ring_frequency(time[short], phases[short], VDD)


# block groups for the split runs

def test_a_group_keeps_its_own_draws_and_zeroes_the_rest():
    cells = ["cgm_bias", "ring_stage", "phase_buffer", "ring_stage", "div678"]
    full = mismatch.seed_offsets(1104, cells)
    assert np.array_equal(full, mismatch.draw(1104, 5))
    ring = mismatch.seed_offsets(1104, cells, "ring")
    assert ring[1] == full[1] and ring[3] == full[3]
    assert ring[0] == 0 and ring[2] == 0 and ring[4] == 0
    tap = mismatch.seed_offsets(1104, cells, "tap")
    assert tap[4] == full[4] and np.count_nonzero(tap) == 1
    with pytest.raises(ValueError):
        mismatch.seed_offsets(1104, cells, "nogroup")


def test_the_starving_and_switching_groups_keep_the_ring_devices_on_their_gates():
    cells = ["ring_stage", "ring_stage", "ring_stage", "vi_stage"]
    gates = ["inp", "vbn", "vbp", "vbn"]
    full = mismatch.draw(1106, 4)
    starving = mismatch.seed_offsets(1106, cells, "starving", gates)
    assert starving[1] == full[1] and starving[2] == full[2]
    assert starving[0] == 0 and starving[3] == 0
    switching = mismatch.seed_offsets(1106, cells, "switching", gates)
    assert switching[0] == full[0] and np.count_nonzero(switching) == 1
    with pytest.raises(ValueError):
        mismatch.seed_offsets(1106, cells, "starving")


def test_copies_take_offsets_by_path_and_fail_on_a_missing_one():
    library = mismatch.subcircuits(LIBRARY)
    copier = mismatch.Copier(library, ["cell"], {"xa.x1.nup": 0.001, "xa.x1.ndown": -0.002,
                                                 "xa.x2.nup": 0.003, "xa.x2.ndown": 0.004})
    copier.top(["xa vdd 0 in mid pair"])
    text = "\n".join(copier.definitions)
    assert "Ndown y a vss vss nmos_rvt l=20n nfin=2 delvtrand=-0.002" in text
    assert copier.device_cells == ["cell"] * 4
    assert copier.device_gates == ["a"] * 4
    with pytest.raises(mismatch.NetlistError):
        mismatch.Copier(library, ["cell"], {"xa.x1.nup": 0.001}).top(["xa vdd 0 in mid pair"])


# starving drive sweep

RING_LIBRARY = """
.subckt ring_stage vdd vss inp outn vbn vbp b0
Ncna outn inp rna vss nmos_lvt l=20n nfin=24
Nsna rna vbn vss vss nmos_rvt l=40n nfin=2
Nspa rpa vbp vdd vdd pmos_rvt l=40n nfin=2
Nkna kna vbn vss vss nmos_rvt l=40n nfin=2
.ends
"""


def test_starving_unit_is_the_always_on_device_of_each_rail():
    library = mismatch.subcircuits(RING_LIBRARY)
    assert mismatch.starving_unit(library, "vbn") == "nmos_rvt l=40n nfin=2"
    assert mismatch.starving_unit(library, "vbp") == "pmos_rvt l=40n nfin=2"
    with pytest.raises(mismatch.NetlistError):
        mismatch.starving_unit(mismatch.subcircuits(RING_LIBRARY.replace("Nspa rpa vbp", "Nspa rpa vbx")), "vbp")


def test_drive_offsets_follow_the_bias_and_vi_stage_into_a_copy():
    devices = ["xbias.nms1", "xvco.xvi.nb0", "xvco.xs0.nsna", "xph0.nmn1"]
    found = mismatch.drive_offsets(devices, [0.001, 0.002, 0.003, 0.004], 3)
    assert found == {"xbias3.nms1": 0.001, "xvi3.nb0": 0.002}


def test_starving_drive_is_the_harmonic_mean_of_both_sides():
    assert mismatch.starving_drive(-2e-6, 6e-6) == pytest.approx(3e-6)
    assert mismatch.starving_drive(6e-6, -2e-6) == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        mismatch.starving_drive(0.0, 2e-6)


def write_drive(path, columns, grid):
    data = np.column_stack([np.column_stack([grid, column]) for column in columns])
    np.savetxt(path, data)


def test_drive_file_reads_every_copy_and_fails_when_short_or_garbled(tmp_path):
    grid = np.arange(0.2, 0.5001, mismatch.DRIVE_STEP)
    n_current, p_current = 1e-6 * np.exp(1.3 * grid), -2e-6 * np.exp(1.3 * grid)
    path = tmp_path / "drive.txt"
    write_drive(path, [n_current, p_current, 2 * n_current, 2 * p_current], grid)
    sweep, drive = mismatch.read_drive(path, 2, 0.2, 0.5)
    assert sweep == pytest.approx(grid)
    assert drive[:, 1] == pytest.approx(2 * drive[:, 0])
    assert drive[0, 0] == pytest.approx(4 / 3 * 1e-6 * np.exp(1.3 * 0.2))
    write_drive(path, [n_current[:-3], p_current[:-3]], grid[:-3])
    with pytest.raises(SimulationError):
        mismatch.read_drive(path, 1, 0.2, 0.5)
    path.write_text("0.2 1e-6 0.2\n")
    with pytest.raises(SimulationError):
        mismatch.read_drive(path, 1, 0.2, 0.5)
    with pytest.raises(SimulationError):
        mismatch.read_drive(tmp_path / "gone.txt", 1, 0.2, 0.5)


GRID = np.arange(0.2, 0.5001, 0.01)
CURVE = {code: 4e9 / 22 * (13 + code) for code in range(16)}


def nominal_drive():
    return 1e-6 * np.exp(1.0 * GRID)


@pytest.mark.parametrize("scale", [1.25, 0.8])
def test_predicted_point_matches_the_nominal_drive(scale):
    # f = curve x drive^1.3 with a drive slope of 1 /V: the fit's slope is 1.3 /V
    band, vctrl = mismatch.predicted_point(GRID, scale * nominal_drive(), nominal_drive(), CURVE, 9, 0.357,
                                           1.3, 0.2, 0.5)
    assert (band < 9) if scale > 1 else (band > 9)
    frequency = CURVE[band] * (scale * np.exp(vctrl) / np.exp(0.357)) ** 1.3
    assert frequency == pytest.approx(4e9 / 22 * 22, rel=1e-3)


def test_predicted_point_of_the_nominal_is_the_fit_point():
    assert mismatch.predicted_point(GRID, nominal_drive(), nominal_drive(), CURVE, 9, 0.357, 1.3, 0.2, 0.5) == \
        (9, pytest.approx(0.357, abs=1e-6))


def test_predicted_point_fails_without_a_band_or_on_a_falling_drive():
    with pytest.raises(ValueError):
        mismatch.predicted_point(GRID, 1e-3 * nominal_drive(), nominal_drive(), CURVE, 9, 0.357, 1.3, 0.2, 0.5)
    with pytest.raises(ValueError):
        mismatch.predicted_point(GRID, nominal_drive()[::-1], nominal_drive(), CURVE, 9, 0.357, 1.3, 0.2, 0.5)


def test_a_predicted_first_run_keeps_its_band():
    count = binary_count()
    band, vctrl = mismatch.next_point([(9, 0.357, 4.2e9)], count.units, 1.3, 0.357, 0.2, 0.5, pick_band=False)
    assert band == 9
    assert vctrl == pytest.approx(0.357 + np.log(4.0 / 4.2) / 1.3)


# ring node duty

def test_ring_duty_reads_each_node_and_needs_eight():
    time, phases, _ = good_run()
    duty = mismatch.pulse_duty(time, phases, VDD, 250e-12)
    assert duty[5] == pytest.approx(47.0, abs=0.01)
    with pytest.raises(ValueError):
        mismatch.pulse_duty(time, phases[:, :6], VDD, 250e-12)


def test_drive_grid_covers_the_window_in_whole_steps():
    grid = mismatch.drive_grid(0.2, 0.465, 0.02)
    assert grid[0] == pytest.approx(0.2) and grid[-1] == pytest.approx(0.48) and grid.size == 15
    assert mismatch.drive_grid(0.2, 0.5, 0.02).size == 16


def test_spread_is_the_rms_deviation_from_the_nominal_run():
    nominal_pairs, nominal_duty = np.full(8, 0.1 * PS), np.full(8, 49.0)
    pairs = np.array([[1.1 * PS, -0.9 * PS] * 4, [0.1 * PS] * 8])
    duty = np.array([[50.0] * 8, [47.0] * 8])
    spacing, cycle = mismatch.spread(pairs, duty, nominal_pairs, nominal_duty)
    # half the entries 1 ps off and half on the nominal; duty 1% and 2% off
    assert spacing == pytest.approx(np.sqrt(0.5) * PS)
    assert cycle == pytest.approx(np.sqrt(2.5))
    swapped = mismatch.spread(pairs[::-1], duty[::-1], nominal_pairs, nominal_duty)
    assert swapped == pytest.approx((spacing, cycle))
    with pytest.raises(ValueError):
        mismatch.spread(pairs[:, :7], duty[:, :7], nominal_pairs[:7], nominal_duty[:7])
    with pytest.raises(ValueError):
        mismatch.spread(np.full((2, 8), np.nan), duty, nominal_pairs, nominal_duty)


# the bench's ring fit at lock

# knot frequencies of bands 0, 8 and 15 at the preset voltage and band 8 at both window edges,
# from the bench's fit at tt, where the count reaches band 9 only
TT_KNOTS = (2.1269e9, 3.7584e9, 5.2747e9)
TT_EDGES = (2.9606e9, 4.5029e9)


def fake_fit(monkeypatch, lock_frequency=4.0e9, reachable=None):
    """lock_fit on made-up ring runs, which returns the names of the runs it made."""
    made = []

    def ring_runs(corner, run_dir, name, points, snapshot=None):
        made.append(name)
        values = {"knots": TT_KNOTS, "edges": TT_EDGES, "secant": (4.1272e9,), "lock": (lock_frequency,)}[name]
        return [(value, None, None, None) for value in values]

    monkeypatch.setattr(mismatch.ring_fit, "preset_voltage", lambda corner, run_dir: 0.3513)
    monkeypatch.setattr(mismatch.ring_fit, "ring_runs", ring_runs)
    if reachable is not None:
        monkeypatch.setattr(mismatch, "reachable_bands", lambda *args: reachable)
    return made


def test_lock_fit_runs_no_edges_where_one_band_is_reachable(monkeypatch, tmp_path):
    made = fake_fit(monkeypatch)
    fit = mismatch.lock_fit(mismatch.CORNERS["tt"], tmp_path)
    assert made == ["knots", "secant", "lock"]
    assert fit["band"] == 9
    # the secant from preset at 3.97 GHz to 4.127 GHz at 381.3 mV
    assert fit["long_vctrl"] == pytest.approx(0.3569, abs=0.0005)
    assert list(fit["vctrl"]) == sorted(fit["vctrl"])
    assert mismatch.tuning_slope(fit) == pytest.approx(1.29, abs=0.02)


def test_lock_fit_ranks_two_bands_on_the_edge_runs(monkeypatch, tmp_path):
    made = fake_fit(monkeypatch, reachable=[8, 9])
    fit = mismatch.lock_fit(mismatch.CORNERS["tt"], tmp_path)
    assert made == ["knots", "edges", "secant", "lock"]
    assert fit["band"] == 9


def test_lock_fit_fails_where_the_lock_run_misses(monkeypatch, tmp_path):
    fake_fit(monkeypatch, lock_frequency=4.02e9)
    with pytest.raises(SimulationError, match="lock run misses"):
        mismatch.lock_fit(mismatch.CORNERS["tt"], tmp_path)
