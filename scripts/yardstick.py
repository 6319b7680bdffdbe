#!/usr/bin/env python3
"""Yardstick run: the CPU time of a fixed deck, printed beside the benches' times."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring.spice import MODELS, SimulationError, child_cpu, measures, run_deck  # noqa: E402

# The ring's period on the TT models, from the first run here, only to catch a deck that ran
# wrongly. The CPU time is the figure.
PERIOD = 471e-12
PERIOD_TOLERANCE = 0.05


def main():
    text = (ROOT / "scripts" / "yardstick.sp").read_text().replace("$MODELS", str(MODELS))
    try:
        output = run_deck(text, ROOT / "build" / "yardstick", "yardstick", behaviour=None)
        period = measures(output).get("period")
    except SimulationError as error:
        print(f"yardstick failed: {error}", file=sys.stderr)
        return 1
    if period is None or abs(period / PERIOD - 1) > PERIOD_TOLERANCE:
        print(f"yardstick failed: ring period {period} s, expected {PERIOD:g} s", file=sys.stderr)
        return 1
    print(f"yardstick: ring period {period * 1e12:.1f} ps, ngspice CPU {child_cpu():.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
