"""Run ngspice decks for the datring benches."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
BSIMCMG = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
END_MARK = "datring_run_complete"
# Runs through the bias's start-up snap integrate with Gear's method, since the trapezoidal
# rule stalled on it ("timestep too small" at su) at tt and at ff_cold.
START_UP_METHOD = ".option method=gear"


class SimulationError(RuntimeError):
    pass


class Corner:
    """Corner settings, from signoff's environment or given by hand."""

    def __init__(self, name, process, vdd, temp, res_scale=1.0, cap_scale=1.0,
                 wire_scale=1.0, header=None, netlist=None, run_dir=None, seed=None):
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.res_scale = float(res_scale)
        self.cap_scale = float(cap_scale)
        self.wire_scale = float(wire_scale)
        self.header = header
        self.netlist = netlist
        self.run_dir = Path(run_dir) if run_dir else None
        self.seed = seed

    @classmethod
    def from_signoff(cls):
        env = os.environ
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not env.get(key)]
        if missing:
            raise SimulationError("not run by signoff, missing " + ", ".join(missing))
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"],
                   env.get("SIGNOFF_RES_SCALE", 1.0), env.get("SIGNOFF_CAP_SCALE", 1.0),
                   env.get("SIGNOFF_WIRE_SCALE", 1.0), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   env["SIGNOFF_DIR"], env.get("SIGNOFF_SEED") or None)

    def header_lines(self):
        """Model, temperature and corner parameters for a deck."""
        if self.header:
            return [f".include {self.header}"]
        return [f".include {MODELS / ('7nm_' + self.process.upper() + '.pm')}",
                f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}",
                f".param res_scale={self.res_scale:g}",
                f".param cap_scale={self.cap_scale:g}",
                f".param wire_scale={self.wire_scale:g}"]

    def netlist_lines(self, cells=(), run_dir=None):
        """The leaf cells: signoff's netlist, or by hand the built xschem netlists.

        xschem writes a leaf as a commented '**.subckt', so by hand each netlist is copied into
        run_dir/cells with its subcircuit lines opened.
        """
        if self.netlist:
            return [f".include {self.netlist}"]
        if run_dir is None:
            raise SimulationError("leaf netlists by hand need a run folder")
        folder = Path(run_dir) / "cells"
        folder.mkdir(parents=True, exist_ok=True)
        lines = []
        for cell in cells:
            source = ROOT / "build" / "xschem" / f"{cell}.spice"
            if not source.exists():
                raise SimulationError(f"no netlist {source}, run make netlists")
            text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", source.read_text(), flags=re.MULTILINE)
            text = re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE)
            target = folder / f"{cell}.sp"
            target.write_text(text)
            lines.append(f".include {target}")
        return lines


CORNERS = {
    "tt": Corner("tt", "tt", 0.70, 25, 1.0, 1.0, 1.0),
    "ss_hot": Corner("ss_hot", "ss", 0.665, 125, 1.2, 1.2, 1.0),
    "ff_cold": Corner("ff_cold", "ff", 0.735, -40, 0.8, 0.8, 1.0),
}

# the two crossings, passives against transistors, run by hand
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", 0.665, -40, 0.8, 0.8, 1.0),
    "ff_hot": Corner("ff_hot", "ff", 0.665, 125, 1.2, 1.2, 1.0),
}

# The crossings with the passives at both ends, for one run of each block bench by hand
CROSSING_CASES = {
    "ss_cold_rlow": Corner("ss_cold_rlow", "ss", 0.665, -40, 0.8, 0.8, 1.0),
    "ss_cold_rhigh": Corner("ss_cold_rhigh", "ss", 0.665, -40, 1.2, 1.2, 1.0),
    "ff_hot_rlow": Corner("ff_hot_rlow", "ff", 0.665, 125, 0.8, 0.8, 1.0),
    "ff_hot_rhigh": Corner("ff_hot_rhigh", "ff", 0.665, 125, 1.2, 1.2, 1.0),
}


def level(name):
    """Path of a hand-written SPICE level in spice/."""
    return ROOT / "spice" / f"{name}.sp"


def progress(message):
    """A progress line on stderr, at once, so that a long bench shows where it is."""
    print(message, file=sys.stderr, flush=True)


def _run_streamed(command, run_dir, timeout, prefix):
    """Run ngspice like subprocess.run, passing stdout lines that start with prefix to progress."""
    # ngspice buffers its output into a pipe, so it is made to write each line at once
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    process = subprocess.Popen(command, cwd=run_dir, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, bufsize=1)
    errors = []
    reader = threading.Thread(target=lambda: errors.append(process.stderr.read()), daemon=True)
    reader.start()
    timed_out = threading.Event()

    def kill():
        timed_out.set()
        process.kill()

    timer = threading.Timer(timeout, kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if line.startswith(prefix):
                progress(line.rstrip())
        process.wait()
    finally:
        timer.cancel()
    reader.join()
    if timed_out.is_set():
        raise subprocess.TimeoutExpired(command, timeout)
    return subprocess.CompletedProcess(command, process.returncode, "".join(lines), "".join(errors))


def child_cpu():
    """User and system CPU seconds of every finished child process so far.

    Benches run their decks one at a time, so the difference across one run is its own.
    """
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_deck(text, run_dir, name, timeout=3600, tolerate=(), stream=None, behaviour="hsa"):
    """Run one deck in batch mode and return its log.

    The deck's control block must echo END_MARK as its last step, because an aborted
    ngspice run can still exit 0. Log lines that contain one of the strings in `tolerate`
    are left out of the search for error patterns, and nothing else is. With `stream`, the
    output lines that start with it are passed to stderr while the run goes on. With
    behaviour None ngspice runs without a compatibility mode, as signoff runs a deck bench.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = ["set num_threads=1"] + ([f"set ngbehavior={behaviour}"] if behaviour else []) + [f"osdi {BSIMCMG}"]
    (run_dir / ".spiceinit").write_text("\n".join(settings) + "\n")
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    log = run_dir / f"{name}.log"
    command = ["ngspice", "-b", deck.name]
    before = child_cpu()
    try:
        if stream:
            result = _run_streamed(command, run_dir, timeout, stream)
        else:
            result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    progress(f"run {name}: ngspice CPU {child_cpu() - before:.1f} s")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    if END_MARK not in output:
        raise SimulationError(f"{name}: run did not reach its end, see {log}")
    failed = re.findall(r"^(\S+)\s*=?\s*failed", output, re.MULTILINE)
    failed += re.findall(r"meas\S*\s+(\S+)\s+failed", output, re.IGNORECASE)
    if failed:
        raise SimulationError(f"{name}: measure failed: {', '.join(sorted(set(failed)))}, see {log}")
    checked = "\n".join(line for line in output.splitlines()
                        if not any(allowed in line for allowed in tolerate))
    for pattern in ("Error:", "error:", "singular matrix", "Timestep too small"):
        if pattern in checked:
            raise SimulationError(f"{name}: '{pattern}' in the log, see {log}")
    return output


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written for `columns` vectors: time and values."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    time = data[:, 0]
    return time, data[:, 1::2]


def measures(output):
    """name = value lines printed by ngspice meas or print."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def bench_corner(choice, folder, run_dir=None, corners=None):
    """Corner and run folder of a command bench: by hand when a corner is named, else from signoff."""
    if choice:
        corner = (corners or CORNERS)[choice]
        return corner, Path(run_dir or ROOT / "build" / folder / corner.name)
    corner = Corner.from_signoff()
    return corner, corner.run_dir


def print_figures(name, corner, work):
    """Print a bench's figures as name = value lines, and its ngspice CPU time on stderr.

    work() returns the figures. A failed run prints its reason on stderr and gives exit code 1.
    """
    try:
        figures = work()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"{name} at {corner.name}: ngspice CPU {child_cpu():.1f} s", file=sys.stderr)
    return 0


def bench_main(name, description, work):
    """Command-line entry of a command bench: --corner and --run-dir by hand, else signoff's."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted(CORNERS) + sorted(CROSSING_CASES))
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, name, args.run_dir, {**CORNERS, **CROSSING_CASES})
    return print_figures(name, corner, lambda: work(corner, run_dir))
