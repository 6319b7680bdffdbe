"""Known-answer tests of the band search's reachable bands."""
import math

import pytest

from datring.calibration import readings, reachable_bands

F_REF = 250e6


def geometric(middle, step=1.05):
    """Bands rising by `step` each, band 7.5 at `middle`."""
    return [middle * step ** (band - 7.5) for band in range(16)]


def test_readings_either_side_of_a_fraction():
    # 32 cycles of a 4.1 GHz ring at N = 16 hold 32.8 fb periods
    assert readings(4.1e9, 16, 32, F_REF) == (32, 33)
    assert readings(4.0e9, 16, 64, F_REF) == (64,)
    assert readings(2.0e9, 16, 64, F_REF) == (32,)


def test_fractional_count_reaches_both_bands():
    # band 7 counts 62.46 and band 8 65.58 of 64, and band 8's first 32-cycle count is 32.79
    assert reachable_bands(geometric(4e9), 16, F_REF) == [7, 8]


def test_clear_target_reaches_one_band():
    # band 7 at 63.5 counts and band 8 at 66.7
    frequencies = geometric(4.068e9)
    assert readings(frequencies[7], 16, 64, F_REF) == (63, 64)
    assert reachable_bands(frequencies, 16, F_REF) == [7]


def test_tie_keeps_the_lower_band():
    # bands 5 and 6 at exactly 62 and 66 counts of 64
    frequencies = [4e9 * (1 + 0.06 * (band - 5.5)) for band in range(16)]
    frequencies[5], frequencies[6] = 4e9 * 62 / 64, 4e9 * 66 / 64
    assert reachable_bands(frequencies, 16, F_REF) == [5]


def test_ratio_moves_the_target():
    frequencies = geometric(3.5e9)
    assert reachable_bands(frequencies, 14, F_REF) == [7, 8]
    assert max(reachable_bands(frequencies, 12, F_REF)) < 7


def test_ends_of_the_band_code():
    assert reachable_bands(geometric(8e9), 16, F_REF) == [0]
    assert reachable_bands(geometric(1e9), 16, F_REF) == [15]


@pytest.mark.parametrize("frequencies", [
    geometric(4e9)[:15],
    geometric(4e9)[::-1],
    [math.nan] + geometric(4e9)[1:],
    [0.0] + geometric(4e9)[1:],
])
def test_bad_band_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        reachable_bands(frequencies, 16, F_REF)


def test_bad_reading_inputs_fail():
    with pytest.raises(ValueError):
        readings(-4e9, 16, 64, F_REF)
    with pytest.raises(ValueError):
        readings(4e9, 16, 64, math.inf)
