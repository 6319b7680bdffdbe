"""datring_ctrl through ngspice's d_cosim, from reset to its first band count."""
import shutil
from pathlib import Path

import pytest

from datring.spice import measures, run_deck
from datring.tables import controller_parameter

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).resolve().parent / "cases" / "cosim" / "ctrl_start.sp"
LIBRARY = ROOT / "build" / "cosim" / "datring_ctrl_cosim.so"

HIGH = 0.7
NS = 1e-9
T_REF = 4 * NS
FIRST_EDGE = 24 * NS     # first reference edge after reset release
START_CYCLES = controller_parameter("START_CYCLES")
SETTLE_CYCLES = 8
SHORT_COUNT = 32
STOP_TIMEOUT = 16
FB_COUNT = 40            # 312.5 MHz over 32 reference cycles


def level(figures, name):
    """A logic level from a measured voltage, which must sit at a rail."""
    value = figures[name]
    if abs(value) < 0.05 * HIGH:
        return 0
    if abs(value - HIGH) < 0.05 * HIGH:
        return 1
    raise AssertionError(f"{name} = {value:g} V is at no rail")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.is_file(), f"no {LIBRARY}, run make cosim"
    run_dir = tmp_path_factory.mktemp("cosim")
    (run_dir / LIBRARY.name).symlink_to(LIBRARY)
    output = run_deck(DECK.read_text(), run_dir, "ctrl_start", timeout=300)
    return measures(output)


def test_reset_holds_power_down(figures):
    assert level(figures, "pd_reset") == 1


def test_leaves_reset_on_first_reference_edge(figures):
    assert figures["pd_fall"] == pytest.approx(FIRST_EDGE, abs=0.1 * NS)


def test_start_presets_with_pump_off(figures):
    assert level(figures, "preset_start") == 1
    assert level(figures, "cp_en_start") == 0


def test_start_drives_band_8_and_its_complement(figures):
    band = [level(figures, f"b{bit}_start") for bit in (3, 2, 1, 0)]
    band_b = [level(figures, f"bb{bit}_start") for bit in (3, 2, 1, 0)]
    assert band == [1, 0, 0, 0]
    assert band_b == [0, 1, 1, 1]


def test_first_count_ends_after_start_settle_and_count(figures):
    enable_fall = FIRST_EDGE + (START_CYCLES + 1 + SETTLE_CYCLES + SHORT_COUNT) * T_REF
    assert enable_fall < figures["b3_fall"] < enable_fall + STOP_TIMEOUT * T_REF
    assert figures["b2_rise"] == pytest.approx(figures["b3_fall"], abs=0.1 * NS)


def test_first_count_reads_the_feedback_edges(figures):
    count = sum(level(figures, f"r{bit}_counted") << bit for bit in range(8))
    assert abs(count - FB_COUNT) <= 1


def test_fast_feedback_clears_band_bit_3(figures):
    # 40 counts is more than 32, so the next trial is band 4 and the search still presets
    assert [level(figures, f"b{bit}_counted") for bit in (1, 0)] == [0, 0]
    assert level(figures, "preset_counted") == 1
    assert level(figures, "cp_en_counted") == 0
