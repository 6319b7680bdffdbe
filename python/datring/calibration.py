"""The controller's band search in Python: the bands that its counts can reach."""
import math

import numpy as np

BANDS = 16
FIRST_BAND = 8
SHORT_COUNT = 32
LONG_COUNT = 64
SEARCH_BITS = 4


def readings(frequency, ratio, cycles, f_ref):
    """Feedback counts that a window of `cycles` reference cycles can read for a ring at `frequency`.

    The window holds cycles·f/(N·f_ref) feedback periods, and a fractional count reads either
    side of it, so both neighbouring whole numbers are possible.
    """
    for name, value in (("frequency", frequency), ("ratio", ratio), ("cycles", cycles), ("f_ref", f_ref)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value}")
    exact = cycles * frequency / (ratio * f_ref)
    low, high = math.floor(exact), math.ceil(exact)
    return (low,) if low == high else (low, high)


def _distance(count):
    return abs(count - LONG_COUNT)


def reachable_bands(frequencies, ratio, f_ref):
    """Every band that the search can keep, given each band's frequency at the preset voltage.

    The search runs as datring_ctrl does: four binary steps from band 8, counting 32, 32, 32
    and 64 reference cycles, each keeping its trial bit while the count is at most the window's
    length, then the untried neighbour counted for 64 cycles and the nearer of the two kept,
    the lower band on a tie. Band 15 kept by the last step is loaded without a neighbour.
    Returns the sorted bands.
    """
    frequencies = [float(value) for value in frequencies]
    if len(frequencies) != BANDS:
        raise ValueError(f"need {BANDS} band frequencies, got {len(frequencies)}")
    if any(not math.isfinite(value) or value <= 0 for value in frequencies):
        raise ValueError("band frequencies must be positive numbers")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("band frequencies must rise with the band")

    found = set()

    def search(band, bit):
        trial = 1 << bit
        long = bit == 0
        cycles = LONG_COUNT if long else SHORT_COUNT
        for count in readings(frequencies[band], ratio, cycles, f_ref):
            kept = count <= cycles
            if not long:
                search((band if kept else band & ~trial) | (trial >> 1), bit - 1)
            elif kept and band == BANDS - 1:
                found.add(band)
            else:
                neighbour = band + 1 if kept else band - 1
                for other in readings(frequencies[neighbour], ratio, LONG_COUNT, f_ref):
                    wins = _distance(other) < _distance(count) or (
                        _distance(other) == _distance(count) and neighbour < band)
                    found.add(neighbour if wins else band)

    search(FIRST_BAND, SEARCH_BITS - 1)
    return sorted(found)
