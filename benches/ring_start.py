"""ring_start post script: cycles lost to the start from the latched state, bands 0 and 15.

The deck benches/ring_start.sp releases the ring at t = 0 from outp = outn in every stage and
writes stage 0's outputs p0 and p4 for each band. We take the differential p0 - p4, find the
band's free-running period from its last steady cycles, and count how many cycles the start
costs against a ring that had run freely at that period from t = 0 (see
datring.measure.start_cycles_lost for the edges and the steady window).
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure  # noqa: E402
from datring.spice import SimulationError, read_wrdata  # noqa: E402

BANDS = (0, 15)

# stop time of each band's transient, as the deck's tran lines give it
STOP = {0: 3e-9, 15: 1.5e-9}
STEP = 2e-12

# The steady differential swing is about +-0.75 V at tt, so 0.1 V clears the 10 mV
# seed of the latched state and any wander about zero while the ring starts.
HYSTERESIS = 0.1

# four periods, and a spread far above the 0.03% the runs show once steady
STEADY_CYCLES = 4
SPREAD_MAX = 0.01


def data_file(folder, band):
    return Path(folder) / f"ring_start_b{band}.dat"


def band_start(folder, band):
    """Cycles lost and free-running frequency of one band from its waveform file."""
    path = data_file(folder, band)
    try:
        time, values = read_wrdata(path, 2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from error
    if time[0] != 0 or time[-1] < STOP[band] - STEP:
        raise SimulationError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, "
                              f"not from release to {STOP[band]:g} s")
    diff = values[:, 0] - values[:, 1]
    try:
        result = measure.start_cycles_lost(time, diff, HYSTERESIS, STEADY_CYCLES, SPREAD_MAX)
    except ValueError as error:
        raise SimulationError(f"band {band}: {error}") from error
    return {"lost": result["lost"], "f_free": 1 / result["period"]}


def figures(results):
    """Printed figures from each band's result; the worst band is the one losing most."""
    missing = [band for band in BANDS if band not in results]
    if missing:
        raise SimulationError(f"no result for band {missing[0]}")
    out = {"cycles_lost_max": max(results[band]["lost"] for band in BANDS)}
    for band in BANDS:
        out[f"cycles_lost_b{band}"] = results[band]["lost"]
    for band in BANDS:
        out[f"f_free_b{band}_ghz"] = results[band]["f_free"] / 1e9
    return out


def deck_stops(deck=ROOT / "benches" / "ring_start.sp"):
    """Band and stop time of each tran line in the deck, in order."""
    text = Path(deck).read_text()
    bands = [int(b) for b in re.findall(r"^alterparam band=(\d+)", text, re.MULTILINE)]
    stops = [float(f"{s}e-9") for s in re.findall(r"^tran \S+ ([\d.]+)n", text, re.MULTILINE)]
    return list(zip(bands, stops))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring_start: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        out = figures({band: band_start(folder, band) for band in BANDS})
    except (SimulationError, OSError) as error:
        print(f"ring_start failed: {error}", file=sys.stderr)
        return 1
    for key, value in out.items():
        if not np.isfinite(value):
            print(f"ring_start failed: {key} is {value}", file=sys.stderr)
            return 1
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
