"""Known-answer tests for the controller's trim table and the logic bench's loop values."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from datring import tables
from datring.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "tables"
POINTS = CASES / "points"
NAMES = ("tt", "ss_hot")
VDD = 0.7
DELAY = 2.15e-9
R, C1, C2 = 12.55e3, 9.0e-12, 0.30e-12


@pytest.fixture(autouse=True)
def case_filter(monkeypatch):
    """The filter that the cases' pump currents and known answers were worked out for."""
    monkeypatch.setattr(tables, "FILTER_R", R)
    monkeypatch.setattr(tables, "FILTER_C1", C1)
    monkeypatch.setattr(tables, "FILTER_C2", C2)


def generated(vco="vco.csv", folder=POINTS, names=NAMES):
    return tables.generate(folder, CASES / vco, names)


def hand_gain(f, icp, kvco, ratio, r=R):
    """|G| written out: Icp·Kvco/(N·ω²·(C1+C2)) · |1 + jωRC1| / |1 + jωR·C1C2/(C1+C2)|."""
    omega = 2 * math.pi * f
    return (icp * kvco / (ratio * omega ** 2 * (C1 + C2))
            * math.hypot(1, omega * r * C1) / math.hypot(1, omega * r * C1 * C2 / (C1 + C2)))


def point(name):
    return tables.read_point(POINTS, name)


def copied(tmp_path):
    folder = tmp_path / "points"
    shutil.copytree(POINTS, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# The case tables: at tt band b runs at 3.0 + 0.1·b GHz at preset (0.35 V), except bands 5
# and 6 at 3.46 and 3.54, and at ss_hot at 2.97 + 0.1·b GHz (preset 0.3325 V). Every band's
# frequency is f_preset·(1 + 0.3·(vctrl - preset)), so its Kvco is 0.3 times its preset
# frequency. The pump gives 30 + k uA at code k with dn equal to up.

def test_hand_entry_n16_band10_at_tt():
    # At N = 16 only band 10 (4.0 GHz, a whole count of 64) is reachable at tt. Its steps are
    # 4.0/3.9 - 1 = 2.564% and 2.5%, so the landings lie d = 1.282% + 1/64 = 2.8446% off the
    # target either side, and Kvco is 1.2 GHz/V at the lock point, 1.2·(1 + d) = 1.2341 where
    # the band runs fast (vctrl 0.2578 V) and 1.2·(1 - d) = 1.1659 where it runs slow (0.4476 V).
    # Code 23 (53 uA) crosses over at 7.4868, 7.6930 and 7.8987 MHz, worst ln(7.75/7.4868) =
    # 0.0345. Code 24 reads 7.6197 to 8.0389 (worst 0.0366) and code 22 7.3539 to 7.7584
    # (0.0525), so code 23 wins.
    tt = point("tt")
    assert tt.reachable(16) == [10]
    assert tables.landing_share(tt, 10) == pytest.approx(0.05 / 3.9 + 1 / 64, rel=1e-9)
    entry = tables.centre([tt], 16, 10)
    assert [landing.side for landing in entry.landings] == [0, -1, 1]
    assert [landing.vctrl for landing in entry.landings] == pytest.approx([0.35, 0.2578, 0.4476], abs=1e-4)
    assert [landing.kvco for landing in entry.landings] == pytest.approx([1.2e9, 1.23414e9, 1.16586e9], rel=1e-4)
    assert not any(landing.clipped for landing in entry.landings)
    assert entry.code == 23
    assert entry.fc == pytest.approx((7.4868e6, 7.8987e6), rel=1e-4)
    assert hand_gain(7.4868e6, 53e-6, 1.16586e9, 16) == pytest.approx(1.0, abs=2e-4)
    assert hand_gain(7.8987e6, 53e-6, 1.23414e9, 16) == pytest.approx(1.0, abs=2e-4)


def test_point_filter_and_current_follow_the_corner():
    ss_hot = point("ss_hot")
    assert (ss_hot.vdd, ss_hot.window, ss_hot.preset) == (0.665, (0.2, 0.465), 0.3325)
    assert (ss_hot.filter.r, ss_hot.filter.c1, ss_hot.filter.c2) == pytest.approx((15.06e3, 10.8e-12, 0.36e-12))
    assert ss_hot.current[0] == pytest.approx(30e-6) and ss_hot.current[31] == pytest.approx(61e-6)


def test_pump_average_uses_dn_ratio(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "tt_point.csv", "dn_up_ratio,1.0", "dn_up_ratio,0.9")
    assert tables.read_point(folder, "tt").current[10] == pytest.approx(40e-6 * 0.95)


def test_entry_on_two_points_lies_between_their_own():
    # ss_hot's R and C are 20% up, so its own best code sits well below tt's.
    alone = {name: tables.centre([point(name)], 16, 10).code for name in NAMES}
    assert alone == {"tt": 23, "ss_hot": 16}
    both = tables.centre([point(name) for name in NAMES], 16, 10)
    assert 16 < both.code < 23
    assert {landing.point for landing in both.landings} == set(NAMES)
    assert len(both.landings) == 6


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_two_points_in_either_order(order):
    assert tables.centre([point(name) for name in order], 16, 10).code == 19


def test_fractional_count_reaches_both_bands():
    # N = 14 at tt: band 5 at 3.46 GHz counts 63.27 in 64 cycles and band 6 at 3.54 counts
    # 64.73, so each reads 64 some of the time and both are kept.
    tt = point("tt")
    assert tt.reachable(14) == [5, 6]
    entries = {entry.band: entry for entry in tables.choose([tt]) if entry.ratio == 14}
    for band in (5, 6):
        assert entries[band].inherited == ()
        assert {landing.point for landing in entries[band].landings} == {"tt"}
    # band 5's lock point lies above preset, band 6's below
    assert entries[5].landings[0].vctrl > 0.35 > entries[6].landings[0].vctrl


def test_unreached_band_takes_its_neighbours_slope():
    points = [point(name) for name in NAMES]
    entries = {(entry.ratio, entry.band): entry for entry in tables.choose(points)}
    assert entries[(14, 8)].inherited == (6,)
    assert entries[(14, 3)].inherited == (5,)
    assert entries[(14, 8)].code == entries[(14, 6)].code
    assert entries[(16, 12)].landings == entries[(16, 10)].landings
    assert entries[(16, 10)].inherited == ()


def test_unreached_band_between_two_reached(tmp_path):
    # ss_hot's bands 0.25 GHz faster reach bands 2 and 3 at N = 14 and tt's 5 and 6, so band 4
    # takes band 3's landings at ss_hot and band 5's at tt
    folder = copied(tmp_path)
    path = folder / "ss_hot_bands.csv"
    rows = path.read_text().splitlines()
    faster = [f"{band},{2.97 + 0.1 * band + 0.25:.2f},1" for band in range(16)]
    path.write_text("\n".join(rows[:2] + faster) + "\n")
    points = [tables.read_point(folder, name) for name in NAMES]
    assert points[1].reachable(14) == [2, 3]
    entry = tables.centre(points, 14, 4)
    assert entry.inherited == (3, 5)
    assert [(landing.point, landing.side) for landing in entry.landings] == \
        [("ss_hot", side) for side in (0, -1, 1)] + [("tt", side) for side in (0, -1, 1)]


def test_fit_band_slope_by_hand():
    # f = 3 GHz · exp(0.4·(v - 0.35)), so Kvco/f is 0.4 /V everywhere
    vctrl = np.array([0.2, 0.235, 0.275, 0.35, 0.4, 0.45, 0.465, 0.5])
    fit = tables.fit_band(vctrl, 3e9 * np.exp(0.4 * (vctrl - 0.35)), (0.2, 0.5))
    assert fit.relative_slope(0.31) == pytest.approx(0.4, rel=1e-9)
    assert fit.frequency(0.35) == pytest.approx(3e9, rel=1e-9)


@pytest.mark.parametrize("vctrl, frequency, message", [
    ([0.2, 0.26, 0.32, 0.38, 0.44, 0.5], [1, 2, 3, 4, 5, 6], "need 7"),
    ([0.25, 0.29, 0.33, 0.37, 0.41, 0.45, 0.5], [1, 2, 3, 4, 5, 6, 7], "do not span"),
    ([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5], [1, 2, 3, 4, 3.5, 6, 7], "does not rise"),
    ([0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5], [3.0, 3.03, 3.06, 3.09, 3.12, 3.18, 3.24], "misses a run by 0.083%"),
])
def test_fit_band_refuses(vctrl, frequency, message):
    with pytest.raises(TableError, match=message):
        tables.fit_band(vctrl, 1e9 * np.array(frequency), (0.2, 0.5))


def test_cal_fail_counts_by_hand():
    # tt's largest step is band 6 to 7, 3.54 to 3.7 GHz: 64 x 0.16/3.54 = 2.89, so 3
    points = [point(name) for name in NAMES]
    assert tables.largest_point_step(points) == pytest.approx(0.16 / 3.54)
    assert tables.cal_fail_counts(points) == 3


def test_known_trim_and_parameter_lines():
    rtl, header, record, _ = generated()
    lines = rtl.splitlines()
    assert lines[0] == ("// Generated by python/datring/tables.py from the characterisation in "
                        "tests/cases/tables/points at tt, ss_hot. Do not edit.")
    assert lines[1] == "localparam int CAL_FAIL_COUNTS = 3;"
    assert "    6'd42: trim_reset = 5'd19;" in lines
    assert sum("trim_reset = 5'd" in line for line in lines) == 49
    assert header.splitlines()[0].startswith("// Generated by python/datring/tables.py from tests/cases/tables/vco.csv")
    for line in ("constexpr int kBands = 16;",
                 "constexpr double kVctrl[kGridPoints] = {0.2, 0.35, 0.5};",
                 "constexpr double kVdd = 0.7;",
                 "constexpr double kPresetVoltage = 0.35;",
                 "constexpr double kFilterR = 12550.0;",
                 "constexpr int kCalFailCounts = 3;"):
        assert line in header.splitlines()
    assert "constexpr double kPumpCurrent[kTrimCodes] = {3e-05, 3.1e-05," in header
    assert record.splitlines()[0].startswith("# Generated by python/datring/tables.py")
    assert "16   10   19" in record


# inputs that must fail

def test_missing_point():
    with pytest.raises(TableError, match="can't read"):
        generated(names=("tt", "ff_cold"))
    with pytest.raises(TableError, match="no corner or crossing named nokit"):
        generated(names=("tt", "nokit"))
    with pytest.raises(TableError, match="need the characterisation at tt"):
        generated(names=("ss_hot",))


@pytest.mark.parametrize("table", ["point", "pump", "bands", "ring"])
def test_missing_table(tmp_path, table):
    folder = copied(tmp_path)
    (folder / f"ss_hot_{table}.csv").unlink()
    with pytest.raises(TableError, match=f"ss_hot_{table}.csv: can't read"):
        generated(folder=folder)


def test_reachable_band_without_runs(tmp_path):
    folder = copied(tmp_path)
    path = folder / "tt_ring.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("6,")))
    with pytest.raises(TableError, match="band 6 is reachable at N = 14 but has no runs"):
        generated(folder=folder)


@pytest.mark.parametrize("table, old, new, message", [
    ("pump", "12,42.0", "12,4x2.0", "ss_hot_pump.csv:15: not a number"),
    ("pump", "12,42.0", "12,42.0,1", "ss_hot_pump.csv:15: 3 fields"),
    ("pump", "12,42.0", "12,20.0", "rise with the code"),
    ("bands", "3,3.27", "3,3.37", "rise with the band"),
    ("ring", "10,0.3325,3.970000", "10,0.3325,nan", "not a finite number"),
    ("point", "preset_v,0.3325", "preset_v,0.5", "outside the window"),
    ("point", "dn_up_ratio,1.0", "dn_ratio,1.0", "no dn_up_ratio"),
    ("point", "# Written by the characterisation at ss_hot", "# Written by the characterisation at tt",
     "first line must be"),
])
def test_garbled_table(tmp_path, table, old, new, message):
    folder = copied(tmp_path)
    edit(folder / f"ss_hot_{table}.csv", old, new)
    with pytest.raises(TableError, match=message):
        generated(folder=folder)


@pytest.mark.parametrize("name, message", [
    ("absent.csv", "can't read the vco table"),
    ("vco_garbled.csv", r"vco_garbled.csv:19: not a number"),
    ("vco_band_missing.csv", "no rows for band 7"),
    ("vco_non_monotonic.csv", "band 4's frequency does not rise"),
    ("vco_ss_hot.csv", "at ss_hot, expected the vco bench at tt"),
    ("vco_no_header.csv", "first line must be"),
])
def test_bad_vco_table(name, message):
    with pytest.raises(TableError, match=message):
        generated(vco=name)


def test_command_line_fails_and_writes_nothing(tmp_path, capsys):
    written = [tmp_path / name for name in ("table.svh", "loop_params.h", "record.txt")]
    status = tables.main(["--characterisation", str(POINTS), "--points", "tt,ss_hot",
                          "--vco", str(CASES / "vco_band_missing.csv"), "--rtl", str(written[0]),
                          "--header", str(written[1]), "--record", str(written[2])])
    assert status == 2
    assert "error:" in capsys.readouterr().out
    assert not any(path.exists() for path in written)


def test_command_line_writes_all_three(tmp_path, capsys):
    written = [tmp_path / name for name in ("table.svh", "loop_params.h", "record.txt")]
    status = tables.main(["--characterisation", str(POINTS), "--points", "tt,ss_hot",
                          "--vco", str(CASES / "vco.csv"), "--rtl", str(written[0]),
                          "--header", str(written[1]), "--record", str(written[2])])
    assert status == 0
    assert [path.read_text() for path in written] == list(generated()[:3])
    assert "N = 16: fc" in capsys.readouterr().out


# committed files

def test_committed_files_are_current(monkeypatch):
    monkeypatch.undo()  # the product's own filter
    rtl, header, record, _ = tables.generate()
    assert (ROOT / "rtl" / "datring_ctrl_table.svh").read_text() == rtl
    assert (ROOT / "benches" / "logic" / "loop_params.h").read_text() == header
    assert (ROOT / "rtl" / "characterisation" / "trim_record.txt").read_text() == record


def test_committed_tables_name_their_point():
    folder = ROOT / "rtl" / "characterisation"
    assert (folder / "vco_tt.csv").read_text().splitlines()[0] == "# Written by the vco bench at tt"
    for name in tables.POINTS:
        for table in ("point", "pump", "bands", "ring"):
            first = (folder / f"{name}_{table}.csv").read_text().splitlines()[0]
            assert first == f"# Written by the characterisation at {name}"


# unity-gain solver

def test_loop_delay():
    assert tables.loop_delay() == pytest.approx(DELAY)
    assert tables.loop_delay(125e6) == pytest.approx(4.15e-9)


def test_unity_gain_double_integrator():
    # With R = 0 the loop is Icp·Kvco/(N·C·s²), so ωc = sqrt(Icp·Kvco/(N·C)): 2.9175 MHz.
    loop_filter = tables.Filter(r=0.0)
    fc = tables.unity_gain(np.array([50e-6]), 1e9, 16, DELAY, loop_filter)[0]
    assert fc == pytest.approx(math.sqrt(50e-6 * 1e9 / (16 * 9.3e-12)) / (2 * math.pi), rel=1e-9)
    assert fc == pytest.approx(2.9175e6, rel=1e-4)
    assert tables.phase_margin(fc, DELAY, loop_filter) == pytest.approx(-360 * fc * DELAY)


def test_unity_gain_nominal_loop():
    for icp, kvco, ratio in ((50e-6, 1.5e9, 16), (35e-6, 1.0e9, 12), (70e-6, 2.0e9, 14)):
        fc = tables.unity_gain(np.array([icp]), kvco, ratio, DELAY)[0]
        assert hand_gain(fc, icp, kvco, ratio) == pytest.approx(1.0, rel=1e-9)


def test_hand_formula_reads_high_at_target():
    # Icp·R·Kvco/(2πN) reads 3.25% high on a loop whose exact crossover is 7.75 MHz.
    for kvco, ratio in ((1.5e9, 16), (1.0e9, 12)):
        icp = 1 / hand_gain(7.75e6, 1.0, kvco, ratio)
        fc = tables.unity_gain(np.array([icp]), kvco, ratio, DELAY)[0]
        assert fc == pytest.approx(7.75e6, rel=1e-9)
        assert icp * R * kvco / (2 * math.pi * ratio) / fc == pytest.approx(1.0325, abs=1e-4)


def test_phase_margin_by_hand():
    # atan(5.5001) - atan(0.17742) - 0.104694 rad = 79.695° - 10.061° - 5.999°
    assert tables.phase_margin(7.75e6, DELAY) == pytest.approx(63.636, abs=0.002)
    assert tables.phase_margin(7.75e6, 0.0) == pytest.approx(69.634, abs=0.002)
    wrapped = 180 + np.degrees(np.angle(tables.open_loop(7.75e6, 50e-6, 1.5e9, 16, DELAY)))
    assert tables.phase_margin(7.75e6, DELAY) == pytest.approx(wrapped)


def test_unity_gain_out_of_range():
    with pytest.raises(TableError, match="unity-gain"):
        tables.unity_gain(np.array([0.0]), 1e9, 16, DELAY)


# trim table read back

def trim_include(tmp_path, codes, extra=""):
    lines = ["// test include", "function automatic logic [4:0] trim_reset(input logic [5:0] index);",
             "  case (index)"]
    lines += [f"    6'd{index}: trim_reset = 5'd{code};" for index, code in codes]
    lines += [extra, "    default: trim_reset = 5'd0;", "  endcase", "endfunction"]
    path = tmp_path / "table.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_trim_table_round_trip(tmp_path):
    codes = [(index, (7 * index + 3) % 32) for index in range(48)]
    assert tables.read_trim_table(trim_include(tmp_path, codes)) == [code for _, code in codes]


def test_read_trim_table_reads_committed_include():
    codes = tables.read_trim_table()
    assert len(codes) == 48 and all(0 <= code < 32 for code in codes)


@pytest.mark.parametrize("codes, extra", [
    ([(index, 1) for index in range(47)], ""),
    ([(index, 1) for index in range(48)], "    6'd5: trim_reset = 5'd2;"),
    ([(index, 1) for index in range(48)], "    6'd50: trim_reset = 5'd2;"),
    ([(index, 1) for index in range(48)], "    6'd7: trim_reset = 5'd40;"),
])
def test_read_trim_table_garbled(tmp_path, codes, extra):
    with pytest.raises(tables.TableError):
        tables.read_trim_table(trim_include(tmp_path, codes, extra))


def test_read_trim_table_missing(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_trim_table(tmp_path / "none.svh")


# controller parameters

def test_controller_parameter_reads_the_rtl(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module m #(\n  parameter int START_CYCLES = 128,\n  parameter int SETTLE_CYCLES = 8\n) ();\n")
    assert tables.controller_parameter("START_CYCLES", source) == 128
    assert tables.controller_parameter("SETTLE_CYCLES", source) == 8


def test_controller_parameter_missing_or_twice_fails(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module m #(parameter int START_CYCLES = 64, parameter int START_CYCLES = 96) ();\n")
    with pytest.raises(TableError):
        tables.controller_parameter("START_CYCLES", source)
    with pytest.raises(TableError):
        tables.controller_parameter("ACQUIRE_TIMEOUT", source)
    with pytest.raises(TableError):
        tables.controller_parameter("START_CYCLES", tmp_path / "none.sv")

