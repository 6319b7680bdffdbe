"""Starving units counted from a ring_stage netlist, and the band nearest a target."""
from pathlib import Path

import pytest

from datring import units
from datring.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "units"


def test_units_of_a_binary_stage():
    count = units.read(CASES / "stage.spice")
    assert count.always_on == 3
    assert sorted(count.rails) == ["rn", "rp"]
    assert [count.units(code) for code in range(4)] == [3, 4, 5, 6]


def test_keepers_are_not_units():
    count = units.read(CASES / "keepers.spice")
    assert count.always_on == 3
    assert [count.units(code) for code in range(4)] == [3, 4, 5, 6]


def test_weaker_rail_sets_the_count():
    count = units.read(CASES / "uneven.spice")
    assert count.rails["rn"].always_on == 4
    assert count.rails["rp"].always_on == 2
    assert count.always_on == 2
    assert count.units(3) == 5


def test_switch_on_the_wrong_bit_level():
    count = units.read(CASES / "switch_polarity.spice")
    assert count.rails["rp"].units(0) == 5
    assert count.rails["rp"].units(3) == 4
    assert [count.units(code) for code in range(4)] == [3, 4, 3, 4]


@pytest.mark.parametrize("case", ["no_always_on.spice", "no_bias.spice", "no_end.spice"])
def test_garbled_stage_fails(case):
    with pytest.raises(NetlistError):
        units.read(CASES / case)


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(NetlistError):
        units.read(tmp_path / "absent.spice")
    with pytest.raises(NetlistError):
        units.read(CASES / "stage.spice", "vi_stage")


def test_negative_code_fails():
    with pytest.raises(ValueError):
        units.read(CASES / "stage.spice").units(-1)


def test_netlist_path_follows_the_corner():
    class Corner:
        netlist = "/run/cells.spice"

    assert units.netlist_path(Corner()) == Path("/run/cells.spice")
    Corner.netlist = None
    assert units.netlist_path(Corner()).name == "ring_stage.spice"


# band nearest the target

def test_nearest_band_known_answer():
    frequencies = {0: 2.0e9, 1: 3.0e9, 2: 3.9e9, 3: 4.3e9}
    assert units.nearest_band(frequencies, 4e9) == 2
    # a band table at half speed lands on the top band
    assert units.nearest_band({band: f / 2 for band, f in frequencies.items()}, 4e9) == 3


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nearest_band_in_both_orders(order):
    values = {0: 3.5e9, 1: 3.95e9, 2: 4.2e9}
    assert units.nearest_band({band: values[band] for band in order}, 4e9) == 1


@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_a_tie_keeps_the_lower_band(order):
    values = {4: 3.9e9, 5: 4.1e9}
    assert units.nearest_band({band: values[band] for band in order}, 4e9) == 4


def test_units_at_the_target():
    count = units.read(CASES / "stage.spice")
    assert units.units_at(count, {0: 3.0e9, 1: 3.6e9, 2: 4.1e9, 3: 4.7e9}, 4e9) == (2, 5)


@pytest.mark.parametrize("frequencies", [{}, {0: float("nan")}, {0: -1e9}])
def test_bad_band_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        units.nearest_band(frequencies, 4e9)
