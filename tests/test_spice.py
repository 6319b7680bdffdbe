"""ngspice runner."""
import re

import pytest

from datring.spice import END_MARK, SimulationError, measures, read_wrdata, run_deck

DIVIDER = """resistor divider
v1 in 0 1.0
r1 in out 3k
r2 out 0 1k
.tran 1p 10p
.control
run
meas tran vout find v(out) at=5p
{extra}
echo "{end}"
.endc
.end
"""


def test_runs_and_reads_measure(tmp_path):
    output = run_deck(DIVIDER.format(extra="", end=END_MARK), tmp_path, "divider")
    assert measures(output)["vout"] == pytest.approx(0.25, rel=1e-6)


def test_run_without_end_mark_fails(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its end"):
        run_deck(DIVIDER.format(extra="", end="stopped early"), tmp_path, "divider")


def test_failed_measure_fails(tmp_path):
    extra = "meas tran never when v(out)=2.0"
    with pytest.raises(SimulationError):
        run_deck(DIVIDER.format(extra=extra, end=END_MARK), tmp_path, "divider")


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck("garbled\nq1 a b\n.tran 1p\n.end\n", tmp_path, "garbled")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    time, values = read_wrdata(path, 2)
    assert list(time) == [0, 1e-12]
    assert values[:, 1].tolist() == [2, 4]
    with pytest.raises(SimulationError):
        read_wrdata(path, 3)
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt", 1)


def test_streamed_lines_pass_at_once(tmp_path, capsys):
    extra = 'echo "progress: halfway"\necho "not progress"'
    output = run_deck(DIVIDER.format(extra=extra, end=END_MARK), tmp_path, "divider", stream="progress:")
    assert measures(output)["vout"] == pytest.approx(0.25, rel=1e-6)
    assert "not progress" in output
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "progress: halfway"
    assert re.fullmatch(r"run divider: ngspice CPU \d+\.\d s", lines[1]) and len(lines) == 2


def test_streamed_run_keeps_its_checks(tmp_path):
    with pytest.raises(SimulationError, match="did not reach its end"):
        run_deck(DIVIDER.format(extra="", end="stopped early"), tmp_path, "divider", stream="progress:")
    with pytest.raises(SimulationError):
        run_deck(DIVIDER.format(extra="meas tran never when v(out)=2.0", end=END_MARK), tmp_path,
                 "divider", stream="progress:")


def test_compatibility_mode_set_or_left_out(tmp_path):
    run_deck(DIVIDER.format(extra="", end=END_MARK), tmp_path / "hsa", "divider")
    assert "set ngbehavior=hsa" in (tmp_path / "hsa" / ".spiceinit").read_text()
    run_deck(DIVIDER.format(extra="", end=END_MARK), tmp_path / "plain", "divider", behaviour=None)
    assert "ngbehavior" not in (tmp_path / "plain" / ".spiceinit").read_text()
