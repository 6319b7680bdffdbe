#!/usr/bin/env python3
"""Logic bench: datring_ctrl in Verilator, closed around the behavioural loop of benches/logic."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
TOP = "datring_ctrl"
PROGRAM = "logic_bench"

CASE = re.compile(r"case (?P<name>[a-z][a-z0-9_]*): (?P<verdict>PASS|FAIL)(?: (?P<reason>\S.*))?")
FIGURE = re.compile(r"figure (?P<name>[a-z][a-z0-9_]*) = (?P<value>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
COUNT = re.compile(r"failures=(?P<failures>\d+) cases=(?P<cases>\d+)")


class BenchError(RuntimeError):
    pass


# report

def parse_report(text):
    """Figures of the bench's report, and the names of the cases that failed.

    Every line must be a case, a figure or the closing count, and the count must agree with
    the case lines, so a report cut short or garbled raises ValueError.
    """
    cases = {}
    figures = {}
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        if count is not None:
            raise ValueError(f"line {number} follows the count line: {line!r}")
        if match := CASE.fullmatch(line):
            if match["name"] in cases:
                raise ValueError(f"case {match['name']} reported twice")
            cases[match["name"]] = match["verdict"]
        elif match := FIGURE.fullmatch(line):
            value = float(match["value"])
            if not math.isfinite(value) or match["name"] in figures:
                raise ValueError(f"line {number}: bad or repeated figure {line!r}")
            figures[match["name"]] = value
        elif match := COUNT.fullmatch(line):
            count = (int(match["failures"]), int(match["cases"]))
        else:
            raise ValueError(f"line {number} not understood: {line!r}")
    if count is None:
        raise ValueError("no failures=N cases=M line")
    misses = [name for name, verdict in cases.items() if verdict == "FAIL"]
    if count != (len(misses), len(cases)):
        raise ValueError(f"count line says {count[0]} failures in {count[1]} cases, "
                         f"the report has {len(misses)} in {len(cases)}")
    return {"failures": count[0], "cases": count[1], **figures}, misses


# build and run

def child_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def build(run_dir):
    """Verilate the controller with the bench's C++ and compile it into run_dir/obj."""
    params = SOURCES / "loop_params.h"
    if not params.exists():
        raise BenchError(f"no {params.relative_to(ROOT)}, which python/datring/tables.py generates")
    objects = run_dir / "obj"
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "--vpi",
               "--top-module", TOP, "--Mdir", str(objects), "-o", PROGRAM,
               f"-I{RTL}", "-y", str(RTL), str(RTL / f"{TOP}.sv"),
               *sorted(str(source) for source in SOURCES.glob("*.cpp")),
               "-CFLAGS", f"-O2 -I{SOURCES}"]
    log = run_dir / "build.log"
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"verilator did not start: {error}") from error
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    program = objects / PROGRAM
    if result.returncode != 0 or not program.exists():
        raise BenchError(f"build failed with exit code {result.returncode}, see {log}")
    return program


def run(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    start = child_seconds()
    program = build(run_dir)
    built = child_seconds()
    result = subprocess.run([str(program)], cwd=run_dir, capture_output=True, text=True)
    done = child_seconds()
    report = run_dir / "logic.log"
    report.write_text(result.stdout)
    if result.stderr:
        (run_dir / "logic.stderr").write_text(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"bench exited with code {result.returncode}: {result.stderr.strip()[-300:]}")
    figures, misses = parse_report(result.stdout)
    print(f"logic: build CPU {built - start:.1f} s, run CPU {done - built:.1f} s", file=sys.stderr)
    if misses:
        print("logic: missed " + ", ".join(misses), file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", help="folder of a run by hand (default build/logic)")
    args = parser.parse_args()
    run_dir = args.run_dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        figures = run(run_dir)
    except (BenchError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
