#!/usr/bin/env python3
"""Timed 2 ns slice of the whole macro on transistors."""
import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from datring import ring_fit  # noqa: E402
from datring.spice import CORNERS, SimulationError, run_deck  # noqa: E402

SLICE = 2e-9
START = 30e-9
BAND = 8


def subcircuits(paths):
    """Primitive device lines and subcircuit calls of every .subckt in the files."""
    found = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith("+"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = found.setdefault(words[1], {"devices": 0, "transistors": 0, "calls": []})
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and not keyword.startswith("."):
                if keyword[0] == "x":
                    params = [word for word in words[1:] if "=" not in word]
                    current["calls"].append(params[-1])
                else:
                    current["devices"] += 1
                    current["transistors"] += keyword[0] == "n"
    return found


def count(found, name, key):
    cell = found.get(name)
    if cell is None:
        raise SimulationError(f"subcircuit {name} is not defined")
    return cell[key] + sum(count(found, call, key) for call in cell["calls"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner = CORNERS[args.corner]
    run_dir = Path(args.run_dir or ROOT / "build" / "loop" / f"slice_{corner.name}").resolve()

    # The macro starts from uic, and only the slice after bias, ring and divider have started
    # is timed, with a breakpoint and ngspice's own CPU clock.
    fit = {"band": BAND}
    edges = [loop.FIRST_REF + k * ring_fit.T_REF for k in range(int((START + SLICE) / ring_fit.T_REF) + 1)]
    text = loop.step_deck(corner, run_dir, fit, corner.vdd / 2, edges, loop.FIRST_REF / 2, START + SLICE, "slice")
    text = text.replace("\ntran ", f"\nstop when time > {START:g}\ntran ", 1)
    text = re.sub(r"\nwrdata [^\n]*", "\nrusage cputime\ndelete all\nresume\nrusage cputime", text, count=1)
    includes = re.findall(r"^\.include (\S+)", text, re.MULTILINE)
    found = subcircuits([path for path in includes if not path.endswith(".pm")])

    try:
        output = run_deck(text, run_dir, "slice")
    except SimulationError as error:
        print(f"slice failed: {error}", file=sys.stderr)
        return 1
    timed = re.findall(r"elapsed time since last call \(seconds\) = ([0-9.eE+-]+)", output)
    if len(timed) != 1:
        print("slice failed: no CPU time for the slice in the log", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {float(timed[0]):.1f}")
    print(f"start_cpu_s = {used.ru_utime + used.ru_stime - float(timed[0]):.1f}")
    print(f"transistors = {count(found, 'datring', 'transistors')}")
    print(f"devices = {count(found, 'datring', 'devices')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
