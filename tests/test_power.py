"""Power by block: the macro's split copy, the averaging window and the run's data."""
import numpy as np
import pytest

from bench_module import load_script
from datring import tables
from datring.spice import CORNERS, SimulationError

power = load_script("power")

VDD = 0.7
STEP = 1e-12
# unequal currents, so that a swapped column shows
CURRENTS = {"vring": -4.0e-3, "vbuffers": -2.5e-3, "vdivider": -0.6e-3, "vtaploads": -1.1e-3, "vloop": -0.3e-3}

SMALL_MACRO = """* two groups
.subckt datring vdd vss a b
* first
xone vdd vss a cell_a
xtwo vdd vss a
+ b cell_b
.ends datring
"""
SMALL_GROUPS = [("first", "First", "vfirst", ["xone"]), ("second", "Second", "vsecond", ["xtwo"])]


def square(time, frequency, delay=0.0):
    return np.where(np.mod(time - delay, 1 / frequency) < 0.5 / frequency, VDD, 0.0)


def run_columns(f_ring=4e9, stop=12e-9, currents=CURRENTS, ripple=1e-3, drift=0.0):
    """Synthetic run: ph0 at f_ring, fb at f_ring / 16, each current a mean with ring ripple."""
    time = np.arange(0, stop, STEP)
    columns = [square(time, f_ring, 0.1e-12), square(time, f_ring / 16, 30e-12)]
    for source in ("vring", "vbuffers", "vdivider", "vtaploads", "vloop"):
        mean = currents[source]
        columns.append(mean * (1 + ripple * np.sin(2 * np.pi * f_ring * time) + drift * time / stop))
    columns.append(np.full(time.size, 2e-9))
    return time, np.column_stack(columns)


# averaging

def test_sine_over_whole_periods_gives_its_offset():
    time = np.linspace(0, 10e-9, 20001)
    values = 3e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert power.window_mean(time, values, 2e-9, 7e-9) == pytest.approx(3e-3, rel=1e-6)


def test_window_ends_between_samples_are_interpolated():
    # mean of a ramp 2t from 0.15 to 0.65 is 0.8, with the ends off the sample grid
    time = np.linspace(0, 1, 11)
    assert power.window_mean(time, 2 * time, 0.15, 0.65) == pytest.approx(0.8, rel=1e-12)


def test_half_period_window_does_not_average_the_pulse_away():
    time = np.linspace(0, 1, 100001)
    values = np.where(time < 0.5, 1.0, 0.0)
    assert power.window_mean(time, values, 0.0, 1.0) == pytest.approx(0.5, rel=1e-3)
    assert power.window_mean(time, values, 0.0, 0.5) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1.0, 0.5), (0.2, 1.5), (0.5, 0.5), (0.6, 0.4)])
def test_window_outside_the_run_fails(start, stop):
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        power.window_mean(time, time, start, stop)


def test_current_with_a_gap_fails():
    time = np.linspace(0, 1, 11)
    values = time.copy()
    values[3] = np.nan
    with pytest.raises(ValueError):
        power.window_mean(time, values, 0.1, 0.9)


# the run's figures

def test_known_currents_give_their_power_per_group():
    found, window = power.measure_power(*run_columns(), VDD)
    expected = {"ring": 2.8e-3, "buffers": 1.75e-3, "divider": 0.42e-3, "tap_loads": 0.77e-3, "loop": 0.21e-3}
    assert found == pytest.approx(expected, rel=1e-4)
    assert window["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert window["stop"] - window["start"] == pytest.approx(8e-9, rel=1e-4)
    assert window["start"] >= power.SETTLE
    assert window["vctrl_current"] == pytest.approx(2e-9)


def test_columns_keep_their_groups_in_both_orders():
    swapped = dict(CURRENTS, vring=CURRENTS["vdivider"], vdivider=CURRENTS["vring"])
    found, _ = power.measure_power(*run_columns(currents=swapped), VDD)
    assert found["ring"] == pytest.approx(0.42e-3, rel=1e-4)
    assert found["divider"] == pytest.approx(2.8e-3, rel=1e-4)


def test_drifting_current_fails_as_unsettled():
    with pytest.raises(ValueError, match="not settled"):
        power.measure_power(*run_columns(drift=0.1), VDD)


def test_ring_away_from_4_ghz_fails():
    with pytest.raises(ValueError, match="GHz"):
        power.measure_power(*run_columns(f_ring=3.9e9), VDD)


def test_short_run_fails():
    with pytest.raises(ValueError, match="fewer than"):
        power.measure_power(*run_columns(stop=9e-9), VDD)


def test_divider_not_dividing_by_16_fails():
    time, values = run_columns()
    values[:, 1] = square(time, 4e9 / 8, 30e-12)
    with pytest.raises(ValueError, match="fb rises"):
        power.measure_power(time, values, VDD)


def test_missing_column_fails():
    time, values = run_columns()
    with pytest.raises(ValueError, match="columns"):
        power.measure_power(time, values[:, :-1], VDD)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        power.figures_from_run(tmp_path / "power.txt", VDD)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 not-a-number 1e-12 0.3\n")
    with pytest.raises(SimulationError):
        power.figures_from_run(path, VDD)


def test_data_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.2 1e-12 0.3\n")
    with pytest.raises(SimulationError, match="columns"):
        power.figures_from_run(path, VDD)


def test_data_file_gives_the_known_power(tmp_path):
    time, values = run_columns()
    path = tmp_path / "power.txt"
    pairs = np.column_stack([column for k in range(values.shape[1]) for column in (time, values[:, k])])
    np.savetxt(path, pairs)
    found, _ = power.figures_from_run(path, VDD)
    assert found["buffers"] == pytest.approx(1.75e-3, rel=1e-4)


# the split copy of the macro

def test_every_instance_of_the_macro_has_a_group():
    text, ports = power.split_macro(power.MACRO.read_text())
    lines = text.splitlines()
    assert lines[1].startswith(f".subckt {power.COPY} vss vdd_ring vdd_buffers vdd_divider vdd_tap_loads vdd_loop ")
    assert "vdd" not in ports
    assert "xvco vdd_ring vss pd vctrl iref" in text
    assert "xph7 vdd_buffers vss pd p7 ph7 phase_buffer" in text
    assert "xtap0 vdd_buffers vss p0 tap0 tap_buffer" in text
    assert "xdiv vdd_divider vss tap0" in text
    assert "xdummy3 vdd_tap_loads vss tap3 tap_load" in text
    assert "xbias vdd_loop vss pd iref nbias pbias cgm_bias" in text
    assert "xlf vctrl vss loop_filter" in text
    assert not any(" vdd " in f" {line} " for line in lines[1:])


def test_continuation_lines_are_joined():
    text, ports = power.split_macro(SMALL_MACRO, SMALL_GROUPS)
    assert "xtwo vdd_second vss a b cell_b" in text
    assert ports == ["vss", "vdd_first", "vdd_second", "a", "b"]


def test_instance_in_no_group_fails():
    text = SMALL_MACRO.replace(".ends", "xthree vdd vss b cell_c\n.ends")
    with pytest.raises(SimulationError, match="no group: xthree"):
        power.split_macro(text, SMALL_GROUPS)


def test_real_macro_with_an_added_instance_fails():
    text = power.MACRO.read_text().replace(".ends datring", "xspare vdd vss p0 spare phase_buffer\n.ends datring")
    with pytest.raises(SimulationError, match="no group: xspare"):
        power.split_macro(text)


def test_group_member_missing_from_the_macro_fails():
    text = SMALL_MACRO.replace("xone vdd vss a cell_a\n", "")
    with pytest.raises(SimulationError, match="not in the macro: xone"):
        power.split_macro(text, SMALL_GROUPS)


@pytest.mark.parametrize("line", ["r1 a b 1k", "xthree vdd vss a cell_c w=2", ".param x=1"])
def test_line_that_is_not_a_plain_instance_fails(line):
    text = SMALL_MACRO.replace(".ends", line + "\n.ends")
    with pytest.raises(SimulationError):
        power.split_macro(text, SMALL_GROUPS)


def test_supply_off_the_first_node_fails():
    text = SMALL_MACRO.replace("xone vdd vss a cell_a", "xone vss vdd a cell_a")
    with pytest.raises(SimulationError, match="first node"):
        power.split_macro(text, SMALL_GROUPS)


def test_vdd_tied_to_a_signal_pin_fails():
    text = SMALL_MACRO.replace("xone vdd vss a cell_a", "xone vdd vss vdd cell_a")
    with pytest.raises(SimulationError, match="first node"):
        power.split_macro(text, SMALL_GROUPS)


def test_passive_instance_on_vdd_fails():
    text = power.MACRO.read_text().replace("xlf vctrl vss loop_filter", "xlf vctrl vdd loop_filter")
    with pytest.raises(SimulationError, match="passive"):
        power.split_macro(text)


@pytest.mark.parametrize("old, new", [(".ends datring\n", ""), ("* two groups\n", ".subckt datring vdd vss a\n.ends\n"),
                                      (".subckt datring vdd", ".subckt other vdd")])
def test_macro_of_another_shape_fails(old, new):
    with pytest.raises(SimulationError):
        power.split_macro(SMALL_MACRO.replace(old, new), SMALL_GROUPS)


# operating point and table

def test_controller_point_runs_4_ghz_on_a_reachable_band():
    pick = power.controller_point(CORNERS["tt"])
    point = tables.read_point(tables.CHARACTERISATION, "tt")
    assert pick["band"] in point.reachable(16)
    assert point.fits[pick["band"]].frequency(pick["vctrl"]) == pytest.approx(4e9, rel=1e-5)
    assert point.window[0] < pick["vctrl"] < point.window[1]


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(SimulationError):
        power.controller_point(CORNERS["tt"], tmp_path)


def test_table_sums_the_rows_and_leaves_the_controller_out():
    found = {"ring": 3e-3, "buffers": 1e-3, "divider": 0.5e-3, "tap_loads": 0.25e-3, "loop": 0.25e-3}
    window = {"start": 2e-9, "stop": 10e-9, "frequency": 4e9, "vctrl_current": 0.0}
    text = power.table(found, window, 0.35, "tt")
    assert "| Ring and vi_stage | 3.000 | 3.5 |" in text
    assert "| Total of the measured rows | 5.000 |" in text
    assert "| Controller | not measured" in text


def test_relative_run_folder_is_resolved_and_a_failed_run_exits_1(monkeypatch, tmp_path):
    seen = {}

    def stopped(corner, run_dir, from_tables):
        seen["folder"] = run_dir
        raise SimulationError("stopped here")

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(power, "run", stopped)
    assert power.main(["--run-dir", "here"]) == 1
    assert seen["folder"] == tmp_path.resolve() / "here"
