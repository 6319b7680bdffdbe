"""Leaf netlist comparison."""
from pathlib import Path

import pytest

from datring import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


def differences(old, new):
    return netlist.compare(netlist.read(CASES / old), netlist.read(CASES / new))


def test_same_cell_is_same():
    assert differences("base.spice", "base.spice") == []


def test_redrawn_cell_is_same_both_ways():
    assert differences("base.spice", "renamed.spice") == []
    assert differences("renamed.spice", "base.spice") == []


@pytest.mark.parametrize("case, expected", [
    ("drain_source.spice", "nmos_lvt"),
    ("nfin_double.spice", "nfin=8"),
    ("gate_moved.spice", "b0"),
    ("wire_load_missing.spice", "wire_scale"),
    ("ports_reordered.spice", "ports"),
    ("global_added.spice", "global"),
    ("units_crossed.spice", "no mapping"),
])
def test_changed_cell_differs_both_ways(case, expected):
    forward = differences("base.spice", case)
    backward = differences(case, "base.spice")
    assert forward and backward
    assert any(expected in line for line in forward)


@pytest.mark.parametrize("case", ["garbled.spice", "no_end.spice", "source_line.spice"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / case)


def test_missing_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / "absent.spice")


def test_command_exit_codes(capsys):
    assert netlist.main([str(CASES / "base.spice"), str(CASES / "renamed.spice")]) == 0
    assert netlist.main([str(CASES / "base.spice"), str(CASES / "nfin_double.spice")]) == 1
    assert netlist.main([str(CASES / "base.spice"), str(CASES / "garbled.spice")]) == 2
    assert "same: unit_leg" in capsys.readouterr().out


def test_alike_units_match_by_trial(monkeypatch):
    assert differences("twin_units.spice", "twin_units.spice") == []
    monkeypatch.setattr(netlist, "MATCH_TRIALS", 0)
    with pytest.raises(netlist.NetlistError):
        differences("twin_units.spice", "twin_units.spice")
