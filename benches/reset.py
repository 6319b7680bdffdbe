#!/usr/bin/env python3
"""Reset bench: the Icarus reset test of datring_ctrl, outputs still unknown after reset."""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SOURCES = [ROOT / "benches" / "reset" / "reset_tb.sv", ROOT / "rtl" / "datring_ctrl.sv"]
INCLUDE = ROOT / "rtl"
TIMEOUT = 600

COUNT_LINE = re.compile(r"^(checked|unknown_outputs)\b(.*)$")
DETAIL_LINE = re.compile(r"^unknown \S")


class ResetBenchError(RuntimeError):
    pass


def parse_report(text):
    """Checked and unknown output bits from the test's report.

    Each count must stand once as 'NAME N', and the unknown count must agree with the
    'unknown ...' lines that name each bit.
    """
    found = {}
    details = 0
    for line in text.splitlines():
        line = line.strip()
        if DETAIL_LINE.match(line):
            details += 1
            continue
        match = COUNT_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in found:
            raise ResetBenchError(f"'{name}' stands twice in the report")
        if not re.fullmatch(r"\d+", value):
            raise ResetBenchError(f"unreadable count line '{line}'")
        found[name] = int(value)
    for name in ("checked", "unknown_outputs"):
        if name not in found:
            raise ResetBenchError(f"no '{name}' line in the report")
    if found["checked"] == 0:
        raise ResetBenchError("the test checked no output")
    if found["unknown_outputs"] > found["checked"]:
        raise ResetBenchError("more unknown outputs than checked ones")
    if details != found["unknown_outputs"]:
        raise ResetBenchError(f"{details} unknown bits named against a count of {found['unknown_outputs']}")
    return found


def run_tool(command, run_dir, log_name):
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise ResetBenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ResetBenchError(f"{command[0]} timed out after {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (run_dir / log_name).write_text(output)
    if result.returncode != 0:
        raise ResetBenchError(f"{command[0]} exited {result.returncode}, see {run_dir / log_name}")
    return output


def run(run_dir):
    """Build and run the test, and return its report."""
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "reset_tb.vvp"
    if image.exists():
        image.unlink()
    run_tool(["iverilog", "-g2012", f"-I{INCLUDE}", "-o", str(image)] + [str(path) for path in SOURCES],
             run_dir, "build.log")
    if not image.is_file():
        raise ResetBenchError("iverilog wrote no image")
    return run_tool(["vvp", "-n", str(image)], run_dir, "run.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    run_dir = Path(args.run_dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    try:
        report = parse_report(run(run_dir))
    except (ResetBenchError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {report['unknown_outputs']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset: {report['checked']} output bits checked, Icarus CPU {used.ru_utime + used.ru_stime:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
