#!/usr/bin/env python3
"""Each block's shortest bench once at the crossings, by hand and outside CI.

Every deck bench is built here with the crossing's header (models, temperature, supply and the
three scales), the built leaf netlists and $ROOT replaced, and run in batch. The pump and divider
benches run through their own --corner entry points. The figures and the limits of their rows go
into doc/crossings.md, which signoff never reads: judging them stays with the rows.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring.spice import CROSSING_CASES, SimulationError, run_deck  # noqa: E402

DECK_BENCHES = ["cgm_bias", "bias_start", "vi_stage", "ring_start", "phase_buffer", "pfd"]
COMMAND_BENCHES = ["pump", "divider"]
CONFIGURATION = ROOT / "signoff"
OUTPUT = ROOT / "doc" / "crossings.md"
RUNS = ROOT / "build" / "crossings"
WORKERS = 2
TIMEOUT = 3600

# The operating points pass through singular gmin steps on device-internal nodes before they
# converge. A point that does not converge still prints an error, which fails the run.
TOLERATED = ("Warning: singular matrix:",)

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


# configuration

def read_configuration(folder=CONFIGURATION):
    """Benches by name and the spec rows, from every TOML file in the folder."""
    benches, rows = {}, []
    files = sorted(Path(folder).glob("*.toml"))
    if not files:
        raise SimulationError(f"no configuration in {folder}")
    for path in files:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        rows += data.get("spec", [])
    return benches, rows


def limit_text(rows, bench, figure):
    """The limits of the rows on bench.figure, as printed in the table."""
    parts = []
    for row in rows:
        if row.get("figure") != f"{bench}.{figure}":
            continue
        unit = f" {row['unit']}" if row.get("unit") else ""
        for key, word in (("min", "at least"), ("max", "at most")):
            if key in row:
                text = f"{word} {row[key]:g}{unit}"
                if row.get("corners"):
                    text += f" ({', '.join(row['corners'])} only)"
                parts.append(text)
    return "; ".join(parts)


# decks

def deck_figures(text):
    """Figure names a deck prints: echo "name = ..." lines and print statements of names."""
    names = []
    for line in text.splitlines():
        echoed = re.match(r'\s*echo\s+"([A-Za-z_]\w*)\s*=', line)
        if echoed:
            names.append(echoed.group(1))
            continue
        printed = re.match(r"\s*print\s+(.*)", line)
        if printed:
            names += [word for word in printed.group(1).split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(names))


def build_deck(bench, corner, run_dir, root=ROOT):
    """A deck bench's text with the corner's header and the leaf netlists in front."""
    source = Path(root) / bench["deck"]
    if not source.exists():
        raise SimulationError(f"no deck {source}")
    lines = [f"* {bench['name']} at {corner.name}, built by scripts/crossing_sweep.py"]
    lines += corner.header_lines()
    lines += corner.netlist_lines(bench.get("cell", []), run_dir)
    body = source.read_text().replace("$ROOT", str(root))
    return "\n".join(lines) + "\n" + body


def parse_figures(output, expected, strict=False):
    """name = value lines of a run: the expected names, or with strict every line of the output.

    A value that is not a finite number fails, and with strict so does any other line.
    """
    found = {}
    for line in output.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            if strict:
                raise SimulationError(f"unparsed line: {line.strip()[:80]}")
            continue
        name, text = match.groups()
        if not strict and name not in expected:
            continue
        try:
            value = float(text)
        except ValueError as error:
            raise SimulationError(f"garbled figure {name} = {text}") from error
        if not math.isfinite(value):
            raise SimulationError(f"garbled figure {name} = {text}")
        found[name] = value
    return found


# runs

def describe(error, root=ROOT):
    """An error with the first line of its log that names the trouble, and paths from the root."""
    cited = re.search(r"see (\S+\.log)", error)
    if cited and Path(cited.group(1)).exists():
        lines = Path(cited.group(1)).read_text(errors="replace").splitlines()
        trouble = ([line for line in lines if "trouble with node" in line]
                   or [line for line in lines if line.startswith("Error:")])
        if trouble:
            error += f" ({trouble[0].strip()})"
    return error.replace(str(root) + "/", "")


def run_one(kind, name, case, configuration=CONFIGURATION, runs=RUNS):
    """One bench at one case: status, figures, expected names and the run's CPU seconds."""
    corner = CROSSING_CASES[case]
    run_dir = Path(runs) / case / name
    run_dir.mkdir(parents=True, exist_ok=True)
    result = {"bench": name, "case": case, "figures": {}, "expected": [], "error": None}
    try:
        benches, rows = read_configuration(configuration)
        result["expected"] = [row["figure"].split(".", 1)[1] for row in rows
                              if row.get("figure", "").startswith(name + ".")]
        if kind == "deck":
            text = build_deck(benches[name], corner, run_dir)
            expected = list(dict.fromkeys(deck_figures(text) + result["expected"]))
            result["expected"] = expected
            output = run_deck(text, run_dir, name, timeout=TIMEOUT, tolerate=TOLERATED, behaviour=None)
            result["figures"] = parse_figures(output, expected)
            if benches[name].get("post"):
                result["figures"].update(run_post(benches[name]["post"], run_dir))
                result["expected"] = list(dict.fromkeys(expected + list(result["figures"])))
        else:
            command = [sys.executable, str(ROOT / "benches" / f"{name}.py"), "--corner", case,
                       "--run-dir", str(run_dir)]
            result["figures"] = run_script(command, run_dir / "command.log")
            result["expected"] = list(dict.fromkeys(list(result["figures"]) + result["expected"]))
    except (SimulationError, OSError, KeyError) as error:
        result["error"] = describe(str(error))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = used.ru_utime + used.ru_stime
    return result


def run_script(command, log, environment=(), prefix=""):
    """A bench script run from the root, its output kept in log, and every line of it a figure."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), **dict(environment))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT,
                              env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{prefix}timed out after {TIMEOUT} s") from error
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = [line for line in done.stderr.splitlines() if line.strip()]
        raise SimulationError(prefix + (last[-1] if last else f"exit {done.returncode}"))
    return parse_figures(done.stdout, (), strict=True)


def run_post(post, run_dir):
    """A deck bench's post script in its run folder, as signoff runs it, and its figures."""
    return run_script(post.split(), Path(run_dir) / "post.log", {"SIGNOFF_DIR": str(run_dir)}, "post script: ")


def run_all(benches, cases, workers=WORKERS):
    jobs = [("deck" if bench in DECK_BENCHES else "command", bench, case) for bench in benches for case in cases]
    # a fresh process a run, so that each run's CPU time is its own
    with ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        futures = [pool.submit(run_one, *job) for job in jobs]
        results = []
        for future in futures:
            result = future.result()
            state = "failed" if result["error"] else "done"
            print(f"{result['bench']} at {result['case']}: {state}, {result['cpu_s']:.0f} CPU s", flush=True)
            results.append(result)
    return results


# report

def format_value(value):
    return f"{value:.4g}"


def table(results, rows, cases):
    """The report's markdown text."""
    benches = list(dict.fromkeys(result["bench"] for result in results))
    by_key = {(result["bench"], result["case"]): result for result in results}
    errors = {}

    def mark(bench, case, error):
        note = f"{bench} at {case}: {error}"
        errors.setdefault(note, len(errors) + 1)
        return f"failed ({errors[note]})"

    lines = ["| Bench | Figure | Limit of its row | " + " | ".join(cases) + " |",
             "|---|---|---|" + "---|" * len(cases)]
    for bench in benches:
        names = []
        for case in cases:
            result = by_key.get((bench, case))
            if result:
                names += result["expected"] + list(result["figures"])
        names = list(dict.fromkeys(names))
        for name in names:
            cells = []
            for case in cases:
                result = by_key.get((bench, case))
                if result is None:
                    cells.append("not run")
                elif result["error"]:
                    cells.append(mark(bench, case, result["error"]))
                elif name in result["figures"]:
                    cells.append(format_value(result["figures"][name]))
                else:
                    cells.append("not printed")
            lines.append(f"| {bench} | {name} | {limit_text(rows, bench, name)} | " + " | ".join(cells) + " |")
        if not names:
            cells = []
            for case in cases:
                result = by_key.get((bench, case))
                if result and result["error"]:
                    cells.append(mark(bench, case, result["error"]))
                else:
                    cells.append("no figures")
            lines.append(f"| {bench} | | | " + " | ".join(cells) + " |")
        cpu = [format_value(by_key[(bench, case)]["cpu_s"]) if (bench, case) in by_key else "" for case in cases]
        lines.append(f"| {bench} | CPU s | | " + " | ".join(cpu) + " |")
    notes = [f"({number}) {note}" for note, number in errors.items()]
    return lines, notes


def write_report(results, rows, cases, path=OUTPUT):
    lines, notes = table(results, rows, cases)
    total = sum(result["cpu_s"] for result in results)
    text = [
        "# Block benches at the crossings",
        "",
        "Generated by `make crossings` (scripts/crossing_sweep.py). Do not edit by hand.",
        "",
        "Each block's shortest bench ran once on the schematic netlists at the crossings that the "
        "specification's ranges allow. ss_cold is SS at 0.665 V and -40 °C, ff_hot is FF at 0.665 V and "
        "125 °C. rlow scales every resistor and capacitor by 0.8 and rhigh by 1.2, with wire loads at 1. "
        "The limits are those of the figures' rows in the sign-off configuration, printed for reading only. "
        "signoff judges those rows at their own corners.",
        "",
        *lines,
        "",
    ]
    if notes:
        text += ["Failed runs:", ""] + [f"- {note}" for note in notes] + [""]
    text += [f"Total ngspice CPU of this run: {total / 60:.1f} minutes.", ""]
    Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", choices=DECK_BENCHES + COMMAND_BENCHES,
                        help="one bench (repeatable); every bench by default")
    parser.add_argument("--case", action="append", choices=sorted(CROSSING_CASES))
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    benches = args.bench or DECK_BENCHES + COMMAND_BENCHES
    cases = args.case or list(CROSSING_CASES)
    _, rows = read_configuration()
    results = run_all(benches, cases)
    write_report(results, rows, cases, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
