"""Crossings script: deck building, figure parsing and the report."""
import pytest

from bench_module import ROOT, load_script
from datring.spice import CROSSING_CASES, SimulationError

crossings = load_script("crossing_sweep")
CASES = ROOT / "tests" / "cases" / "crossings"


def test_cases_hold_both_ends_of_the_passives():
    assert CROSSING_CASES["ss_cold_rlow"].res_scale == 0.8
    assert CROSSING_CASES["ss_cold_rhigh"].cap_scale == 1.2
    assert CROSSING_CASES["ff_hot_rlow"].temp == 125
    assert CROSSING_CASES["ff_hot_rhigh"].process == "ff"
    assert all(case.vdd == 0.665 and case.wire_scale == 1.0 for case in CROSSING_CASES.values())


def test_deck_gets_the_case_header_cells_and_root(tmp_path):
    benches, _ = crossings.read_configuration(CASES)
    text = crossings.build_deck(benches["scaled"], CROSSING_CASES["ss_cold_rlow"], tmp_path)
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    assert ".param vdd=0.665" in text
    assert ".param res_scale=0.8" in text and ".param cap_scale=0.8" in text
    assert f".include {tmp_path / 'cells' / 'loop_filter.sp'}" in text
    assert "$ROOT" not in text and str(ROOT / "tests/cases/crossings/probe.sp") in text


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        crossings.build_deck({"name": "gone", "deck": "benches/gone.sp"}, CROSSING_CASES["ff_hot_rlow"], tmp_path)


def test_deck_figures_from_echo_and_print():
    text = 'echo "cycles_min = $&fewest"\necho datring_run_complete\nprint width_ps v(out) gain\n'
    assert crossings.deck_figures(text) == ["cycles_min", "width_ps", "gain"]


def test_known_output_parsed():
    output = "Doing analysis at TEMP = -40\ncycles_min = 4\nwidth_ps = 1.25e+01\nother = 3\n"
    assert crossings.parse_figures(output, ["cycles_min", "width_ps"]) == {"cycles_min": 4.0, "width_ps": 12.5}


@pytest.mark.parametrize("output", ["cycles_min = 4.0.1\n", "cycles_min = nan\n", "cycles_min = inf\n"])
def test_garbled_figure_fails(output):
    with pytest.raises(SimulationError, match="garbled"):
        crossings.parse_figures(output, ["cycles_min"])


def test_command_output_with_a_stray_line_fails():
    assert crossings.parse_figures("gain = 2\nskew_ps = -0.5\n", (), strict=True) == {"gain": 2.0, "skew_ps": -0.5}
    with pytest.raises(SimulationError, match="unparsed"):
        crossings.parse_figures("gain = 2\npump bench failed\n", (), strict=True)


def test_limits_printed_from_rows():
    rows = [{"figure": "pfd.width_min_ps", "min": 10.0, "unit": "ps"},
            {"figure": "pfd.width_max_ps", "max": 40.0, "unit": "ps", "corners": ["tt"]}]
    assert crossings.limit_text(rows, "pfd", "width_min_ps") == "at least 10 ps"
    assert crossings.limit_text(rows, "pfd", "width_max_ps") == "at most 40 ps (tt only)"
    assert crossings.limit_text(rows, "pfd", "other") == ""


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SimulationError, match="no configuration"):
        crossings.read_configuration(tmp_path)


def test_scaled_deck_runs_at_both_ends(tmp_path):
    low = crossings.run_one("deck", "scaled", "ss_cold_rlow", configuration=CASES, runs=tmp_path)
    high = crossings.run_one("deck", "scaled", "ff_hot_rhigh", configuration=CASES, runs=tmp_path)
    assert low["error"] is None and high["error"] is None
    assert low["figures"]["current_ma"] == pytest.approx(1.25, rel=1e-3)
    assert high["figures"]["current_ma"] == pytest.approx(1 / 1.2, rel=1e-3)


def test_run_without_end_is_recorded_failed(tmp_path):
    result = crossings.run_one("deck", "stops", "ss_cold_rhigh", configuration=CASES, runs=tmp_path)
    assert "did not reach its end" in result["error"]
    assert result["figures"] == {}


def test_report_marks_failed_and_missing_runs():
    rows = [{"figure": "ring_start.cycles_min", "min": 5}]
    results = [
        {"bench": "ring_start", "case": "ss_cold_rlow", "figures": {"cycles_min": 6.0},
         "expected": ["cycles_min"], "error": None, "cpu_s": 60.0},
        {"bench": "ring_start", "case": "ss_cold_rhigh", "figures": {}, "expected": ["cycles_min"],
         "error": "run: 'singular matrix' in the log", "cpu_s": 20.0},
        {"bench": "ring_start", "case": "ff_hot_rlow", "figures": {}, "expected": ["cycles_min"],
         "error": None, "cpu_s": 30.0},
    ]
    lines, notes = crossings.table(results, rows, ["ss_cold_rlow", "ss_cold_rhigh", "ff_hot_rlow", "ff_hot_rhigh"])
    assert "| ring_start | cycles_min | at least 5 | 6 | failed (1) | not printed | not run |" in lines
    assert notes == ["(1) ring_start at ss_cold_rhigh: run: 'singular matrix' in the log"]


def test_error_names_the_trouble_and_drops_the_root(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nError: Transient op failed\n"
                   'doAnalyses: OP:  Timestep too small; trouble with node "xb.su"\n')
    text = crossings.describe(f"run: ngspice exited 1, see {log}", root=tmp_path)
    assert text == 'run: ngspice exited 1, see run.log (doAnalyses: OP:  Timestep too small; trouble with node "xb.su")'
    assert crossings.describe("timed out after 3600 s") == "timed out after 3600 s"


def test_post_script_figures_and_failure(tmp_path):
    good = tmp_path / "good.py"
    good.write_text("import os\nprint('cycles_lost_max = 0.25')\nprint('folder_named =', int(bool(os.environ['SIGNOFF_DIR'])))\n")
    figures = crossings.run_post(f"python3 {good}", tmp_path)
    assert figures == {"cycles_lost_max": 0.25, "folder_named": 1}
    bad = tmp_path / "bad.py"
    bad.write_text("import sys\nprint('ring_start failed: no file', file=sys.stderr)\nsys.exit(1)\n")
    with pytest.raises(SimulationError, match="no file"):
        crossings.run_post(f"python3 {bad}", tmp_path)
    garbled = tmp_path / "garbled.py"
    garbled.write_text("print('cycles lost: many')\n")
    with pytest.raises(SimulationError, match="unparsed"):
        crossings.run_post(f"python3 {garbled}", tmp_path)
