"""Report parsing and build failures of the reset bench."""
from pathlib import Path

import pytest
from bench_module import load_bench

reset = load_bench("reset")

CASES = Path(__file__).resolve().parent / "cases" / "reset"


def report(name):
    return (CASES / name).read_text()


# count lines

def test_clean_report():
    assert reset.parse_report(report("clean.txt")) == {"checked": 444, "unknown_outputs": 0}


def test_unknown_bits_counted():
    # from a controller whose cal_fail had no reset value
    assert reset.parse_report(report("two_unknown.txt"))["unknown_outputs"] == 2


def test_missing_count_fails():
    with pytest.raises(reset.ResetBenchError, match="no 'unknown_outputs' line"):
        reset.parse_report(report("missing_count.txt"))


def test_missing_checked_fails():
    with pytest.raises(reset.ResetBenchError, match="no 'checked' line"):
        reset.parse_report(report("missing_checked.txt"))


def test_garbled_count_fails():
    with pytest.raises(reset.ResetBenchError, match="unreadable"):
        reset.parse_report(report("garbled_count.txt"))


@pytest.mark.parametrize("line", ["unknown_outputs = 2", "unknown_outputs -1", "unknown_outputs 2.0",
                                  "unknown_outputs 2 3", "unknown_outputs"])
def test_other_garbled_counts_fail(line):
    text = report("two_unknown.txt").replace("unknown_outputs 2", line)
    with pytest.raises(reset.ResetBenchError):
        reset.parse_report(text)


def test_count_against_named_bits_fails():
    with pytest.raises(reset.ResetBenchError, match="named against"):
        reset.parse_report(report("mismatched_count.txt"))


def test_count_twice_fails():
    with pytest.raises(reset.ResetBenchError, match="twice"):
        reset.parse_report(report("twice_count.txt"))


def test_empty_report_fails():
    with pytest.raises(reset.ResetBenchError):
        reset.parse_report("")


# build

def test_failed_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial $display(\"checked 1\")\nendmodule\n")
    monkeypatch.setattr(reset, "SOURCES", [broken])
    with pytest.raises(reset.ResetBenchError, match="iverilog exited"):
        reset.run(tmp_path / "run")


def test_failed_build_fails_the_command(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\nendmodul\n")
    monkeypatch.setattr(reset, "SOURCES", [broken])
    monkeypatch.setattr("sys.argv", ["reset.py", "--run-dir", str(tmp_path / "run")])
    assert reset.main() == 1
    assert "unknown_outputs" not in capsys.readouterr().out
