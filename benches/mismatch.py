#!/usr/bin/env python3
"""mismatch bench: phase spacing and duty cycle of the loaded ring at 4 GHz over fixed seeds.

The ring, its eight phase buffers with their lane loads, the tap buffers with their loads
and the divider run at the band and control voltage that the step bench's ring fit picks
for N = 16 at the corner, started from the fit's node voltages at lock. A nominal run with
no offsets gives the systematic spacing and duty, the latch breaker's detect margin and the
conducting units. Then each fixed seed gives every transistor of those blocks its own
threshold offset through the BSIM-CMG instance parameter delvtrand, drawn in Python with a
sigma of 10 mV, since the kit has no sampling of its own.

A seed's offsets in the bias move the ring's frequency by up to a quarter, which the band
search and the loop take out. So one DC sweep of every seed's bias and V-to-I stage gives
each seed the band and control voltage where its starving drive matches the nominal one,
and the seed's run there counts once it lies within 2% of 4 GHz. A spacing error scales
with the stage delay, so that tolerance moves a seed's worst spacing by at most 2% of
itself, 0.05 ps at the 2.5 ps limit. A run that misses is followed by secant steps on the
same band. With --group the offsets stay on one block group only, for the split runs that
show where the spread comes from; sign-off runs all of them.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import ring_fit  # noqa: E402
from datring import measure, units  # noqa: E402
from datring.calibration import reachable_bands  # noqa: E402
from datring.netlist import NetlistError, join_continuations  # noqa: E402
from datring.spice import (CORNERS, SimulationError, bench_corner, level, measures,  # noqa: E402
                           print_figures, progress, read_wrdata, run_deck)

# blocks whose every transistor gets its own offset
CELLS = ["cgm_bias", "vi_stage", "ring_stage", "phase_buffer", "tap_buffer", "tspc_div2", "div678"]
# SPICE levels above them that the clock path instantiates
LEVELS = ("vco", "divider", "lane_load", "tap_load")

# Twenty fixed seeds. They are plain numbers so that every corner and every run draws the
# same offsets on the same devices.
SEEDS = (1101, 1102, 1103, 1104, 1105, 1106, 1107, 1108, 1109, 1110,
         1111, 1112, 1113, 1114, 1115, 1116, 1117, 1118, 1119, 1120)
SIGMA = 0.010
PHASES = 8
STAGES = 4
TARGET = ring_fit.F_TARGET

# From the fit's running state the ring needs a few cycles to follow its new offsets. With
# the bias nodes left to the operating point, the period at tt was steady within 0.5 ps from
# the first cycle after 0.3 ns on. Starting the window at 0.2 ns moved seed 1104 by 0.04 ps
# at ss_hot. The window holds 1.3 periods, one ring cycle from the first rising edge of any
# phase and one whole pulse of every phase, even 2% below the target. Nearly all of a run's
# time is in the transient's device loads, and a larger step limit, a looser chgtol or a
# looser reltol saved no CPU time.
SETTLE = 0.3e-9
MEASURE_PERIODS = 1.3
STEP = 2e-12

# The nominal run keeps 2.25 periods, since the kick device's threshold is printed at the
# run's last point and moves with where the cycle stands there, by 3 mV at tt at 1.3 periods.
NOMINAL_PERIODS = 2.25

# Block groups for the split runs, which the bench makes outside sign-off with --group. Each
# keeps the same draws on its own devices and zero on the others. A group is its cells and,
# where it takes only some of their devices, the gate nodes of those.
GROUPS = {"ring": (("ring_stage",), None), "starving": (("ring_stage",), ("vbn", "vbp")),
          "switching": (("ring_stage",), ("inp", "inn")),
          "phase": (("phase_buffer",), None), "tap": (("tap_buffer", "tspc_div2", "div678"), None),
          "bias": (("cgm_bias", "vi_stage"), None)}

# A seed's offsets in cgm_bias and vi_stage scale the starving current, by about a quarter at
# 10 mV sigma, which the band search and the loop take out. So each seed is brought back to
# the target within TUNE_TOLERANCE percent before its figures count. Its first run is at the
# band and voltage where its starving drive, from a DC sweep of every seed's bias and
# V-to-I stage, matches the nominal drive at the fit's lock point (predicted_point). Secant
# steps on that band follow a miss. TUNE_RUNS runs a seed at most.
#
# The spacing is judged against an eighth of the run's own period. A spacing error scales
# with the stage delay, so within 2% of the target a seed's error moves by at most about 2%
# of itself, 0.05 ps at the 2.5 ps limit.
TUNE_TOLERANCE = 2.0
TUNE_RUNS = 8

# The drive sweep's control voltage step. A starving unit of the ring's own size and model,
# with no offset, reads each copy's vbn and vbp with its drain at half the supply.
DRIVE_STEP = 0.02
# Some seeds tune far more steeply than the fit: seed 1108 at tt ran at 2.78 GHz on band 9 at
# 357 mV and at 9.43 GHz on band 15 at 454 mV. So after the band pick a step in vctrl is at
# most TUNE_STEP, and the band moves by one only from a window edge.
TUNE_STEP = 0.04

# nodes that the deck drives from its own sources
DRIVEN = {"vdd", "pd", "preset", "vdiv", "vctrl_drive", "ndiv0", "ndiv1"} | \
    {f"b{k}" for k in range(4)} | {f"bb{k}" for k in range(4)}

# Nodes that the operating point solves from the snapshot's values as a guess, while it holds
# the others, among them the ring's outputs. A seed's offsets in cgm_bias and vi_stage move
# the starving bias, which settled over nanoseconds when it was held at the nominal snapshot.
# From 0 V the operating point took two thirds of a run's time.
BIAS_NODES = {"iref", "nbias", "pbias", "vctrl", "xvco.vbn", "xvco.vbp"}

DEVICE = re.compile(r"^n\S*\s", re.IGNORECASE)
INSTANCE = re.compile(r"^x\S*\s", re.IGNORECASE)


# netlist copies

def subcircuits(text):
    """name -> (port list, body lines) of every subcircuit in a netlist text."""
    found = {}
    name = None
    for line in join_continuations(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            name, ports, body = words[1].lower(), words[2:], []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            if name in found:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def instance_cell(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"instance line without nodes and subcircuit: {line}")
    return words[-1].lower()


def holds_devices(library, name, cells, seen=()):
    """True when a subcircuit is one of the cells or holds one below it."""
    if name in cells:
        return True
    if name in seen:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    return any(holds_devices(library, instance_cell(line), cells, seen + (name,))
               for line in library[name][1] if INSTANCE.match(line) and instance_cell(line) in library)


class Copier:
    """Copies of the subcircuits for one deck, each cell instance with its own offsets.

    Every subcircuit on the path down to a cell is copied under a name that carries the
    instance path, so that each instance holds its own devices. Devices are met in deck
    order, and offsets[k] goes on the k-th device met. offsets may also map each device's
    path to its offset. With offsets None the copies carry no offset, for the nominal run.
    """

    def __init__(self, library, cells, offsets=None):
        self.library = library
        self.cells = {cell.lower() for cell in cells}
        missing = self.cells - set(library)
        if missing:
            raise NetlistError("no subcircuit for " + ", ".join(sorted(missing)))
        self.offsets = offsets
        self.devices = []
        self.device_cells = []
        self.device_gates = []
        self.definitions = []

    def line(self, line, path):
        """One line of the top level or a copied body, with its subcircuit renamed if need be."""
        if not INSTANCE.match(line) or instance_cell(line) not in self.library:
            return line
        cell = instance_cell(line)
        if not holds_devices(self.library, cell, self.cells):
            return line
        name = line.split()[0].lower()
        inner = path + [name]
        copy = self.copy(cell, inner)
        words = line.split()
        index = max(k for k, word in enumerate(words) if "=" not in word)
        words[index] = copy
        return " ".join(words)

    def copy(self, cell, path):
        ports, body = self.library[cell]
        name = f"{cell}__{'_'.join(path)}"
        lines = [f".subckt {name} {' '.join(ports)}"]
        for line in body:
            if cell in self.cells and DEVICE.match(line):
                lines.append(self.device(line, path, cell))
            else:
                lines.append(self.line(line, path))
        lines.append(f".ends {name}")
        self.definitions.append("\n".join(lines))
        return name

    def device(self, line, path, cell):
        if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
            raise NetlistError(f"device already carries an offset: {line}")
        name = ".".join(path + [line.split()[0].lower()])
        self.devices.append(name)
        self.device_cells.append(cell)
        self.device_gates.append(line.split()[2].lower() if len(line.split()) > 2 else "")
        if self.offsets is None:
            return line
        if isinstance(self.offsets, dict):
            if name not in self.offsets:
                raise NetlistError(f"no offset for device {name}")
            return f"{line} delvtrand={self.offsets[name]:.6g}"
        index = len(self.devices) - 1
        if index >= len(self.offsets):
            raise NetlistError(f"only {len(self.offsets)} offsets for more devices")
        return f"{line} delvtrand={self.offsets[index]:.6g}"

    def top(self, lines):
        """The top-level lines with renamed instances; the copies are in self.definitions."""
        return [self.line(line, []) for line in lines]


def draw(seed, count, sigma=SIGMA):
    """Threshold offsets in volts, one a device, from numpy's generator at a fixed seed."""
    if count < 1:
        raise ValueError(f"need at least one device, got {count}")
    if not np.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"sigma must be a positive number, got {sigma}")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def library_text(corner, run_dir):
    """The cells' and the levels' netlist text, as the benches include them."""
    texts = []
    for line in corner.netlist_lines(CELLS, run_dir):
        path = Path(line.split(None, 1)[1].strip())
        try:
            texts.append(path.read_text())
        except OSError as error:
            raise SimulationError(f"cell netlist: {error}") from error
    for name in LEVELS:
        path = level(name)
        if not path.exists():
            raise SimulationError(f"missing SPICE level {path}")
        texts.append(path.read_text())
    return "\n".join(texts)


# deck

def is_bias(node):
    """Nodes of the bias and the V-to-I stage, which the operating point solves."""
    head = node.split(".")[0]
    return head == "xbias" or node in BIAS_NODES or node.startswith("xvco.xvi.")


def snapshot_lines(text):
    """.ic lines from the fit's wrnodev snapshot, less the nodes that this deck's sources drive."""
    values = []
    for node, value in ring_fit.snapshot_values(text):
        if node not in DRIVEN:
            values.append((node, value))
    nodes = {node for node, _ in values}
    if not {f"p{k}" for k in range(PHASES)} <= nodes or "fb" not in nodes:
        raise SimulationError("the snapshot holds no ring or fb node")
    held = [(node, value) for node, value in values if not is_bias(node)]
    guessed = [(node, value) for node, value in values if is_bias(node)]
    return [f".ic " + " ".join(f"v({node})={value:.6g}" for node, value in held[start:start + 8])
            for start in range(0, len(held), 8)] + \
        [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guessed[start:start + 8])
         for start in range(0, len(guessed), 8)]


def run_name(seed, attempt):
    return "mismatch_nominal" if seed is None else f"mismatch_seed_{seed}_{attempt}"


def seed_offsets(seed, cells, group=None, gates=None):
    """The seed's offsets in deck order, one a device, whose cells and gates are listed in deck order.

    With a group only the devices of its blocks keep their draws, and the others get zero.
    """
    offsets = draw(seed, len(cells))
    if group is None:
        return offsets
    if group not in GROUPS:
        raise ValueError(f"no block group {group}")
    group_cells, group_gates = GROUPS[group]
    if group_gates is not None and (gates is None or len(gates) != len(cells)):
        raise ValueError(f"group {group} needs the gate of every device")
    keep = np.array([cell in group_cells and (group_gates is None or gates[k] in group_gates)
                     for k, cell in enumerate(cells)])
    return np.where(keep, offsets, 0.0)


def layout(library):
    """Device paths, their cells and their gate nodes in the clock path's deck order."""
    copier = Copier(library, CELLS)
    copier.top(ring_fit.clock_path())
    return copier.devices, copier.device_cells, copier.device_gates


def build_deck(corner, run_dir, library, snapshot, seed, offsets, band, vctrl, stop, name):
    """One run: the clock path at a band and control voltage, with a seed's offsets or none."""
    vdd = corner.vdd
    copier = Copier(library, CELLS, offsets)
    top = copier.top(ring_fit.clock_path())
    if offsets is not None and len(copier.devices) != len(offsets):
        raise SimulationError(f"{len(copier.devices)} devices in the deck against {len(offsets)} offsets")
    title = "nominal, no offsets" if seed is None else f"seed {seed}, {SIGMA * 1e3:g} mV sigma a device"
    body = ring_fit.supply(vdd) + ring_fit.control("pd", "pd", 0) + ring_fit.control("preset", "preset", 0)
    body += ring_fit.band_lines(band, vdd) + ring_fit.ndiv_lines(vdd)
    body += [f"vvctrl vctrl_drive 0 dc {vctrl:.6g}", "rvctrl vctrl_drive vctrl 1k"]
    body += [f"vdiv vdiv 0 {vdd:g}"]
    body += ["", "* cell copies, one an instance"] + copier.definitions + [""]
    body += top + snapshot
    probes = " ".join(f"v(ph{k})" for k in range(PHASES))
    probes += " " + " ".join(f"v(xvco.xs{k}.detect)" for k in range(STAGES))
    probes += " " + " ".join(f"v(p{k})" for k in range(PHASES))
    # no uic: the operating point holds the snapshot's ring and divider nodes and solves the rest
    controls = [f"tran {STEP:.3g} {stop:.6g} {SETTLE:.6g} {STEP:.3g}", f"wrdata {name}.txt {probes}"]
    if seed is None:
        controls += [f"print @n.xvco.xs{k}.nkick[vth]" for k in range(STAGES)]
    # the levels are in the copies, so only lane_load, which holds no device, is included
    return ring_fit.deck(f"mismatch bench, {title}, band {band} at {vctrl * 1e3:.1f} mV, {corner.name}",
                     corner, run_dir, body, controls, cells=[], levels=("lane_load",))


def starving_unit(library, gate):
    """Model and size words of the ring stage's always-on starving unit on a bias port."""
    rail = "vss" if gate == "vbn" else "vdd"
    for line in library["ring_stage"][1]:
        words = line.split()
        if DEVICE.match(line) and len(words) > 6 and words[2].lower() == gate and \
                words[3].lower() == rail and words[1].lower() != rail:
            return " ".join(words[5:])
    raise NetlistError(f"the ring stage has no starving unit on {gate}")


def drive_offsets(devices, offsets, copy):
    """One seed's offsets on its bias and V-to-I stage, by device path in drive copy `copy`."""
    found = {}
    for path, value in zip(devices, offsets):
        if path.startswith("xbias."):
            found[f"xbias{copy}." + path[len("xbias."):]] = value
        elif path.startswith("xvco.xvi."):
            found[f"xvi{copy}." + path[len("xvco.xvi."):]] = value
    return found


def drive_grid(low, high, step=DRIVE_STEP):
    """Control voltages of the drive sweep: whole steps from low to the first at or past high."""
    count = int(np.ceil((high - low) / step - 1e-9)) + 1
    return low + step * np.arange(count)


def drive_deck(corner, run_dir, library, offset_sets, low, high, name):
    """Every seed's cgm_bias and vi_stage, a copy each, swept over the control window."""
    vdd = corner.vdd
    offsets = {}
    top = []
    units_n, units_p = starving_unit(library, "vbn"), starving_unit(library, "vbp")
    for copy, found in enumerate(offset_sets):
        offsets.update(found)
        top += [f"xbias{copy} vdd 0 pd iref{copy} nbias{copy} pbias{copy} cgm_bias",
                f"xvi{copy} vdd 0 pd vctrl iref{copy} preset vbn{copy} vbp{copy} vi_stage",
                f"vsn{copy} sn{copy} 0 dc {vdd / 2:g}", f"nunitn{copy} sn{copy} vbn{copy} 0 0 {units_n}",
                f"vsp{copy} sp{copy} 0 dc {vdd / 2:g}", f"nunitp{copy} sp{copy} vbp{copy} vdd vdd {units_p}"]
    copier = Copier(library, ["cgm_bias", "vi_stage"], offsets)
    top = copier.top(top)
    body = ring_fit.supply(vdd) + ring_fit.control("pd", "pd", 0) + ring_fit.control("preset", "preset", 0)
    body += ["vvctrl vctrl 0 dc 0"]
    body += ["", "* cell copies, one an instance"] + copier.definitions + [""] + top
    probes = " ".join(f"i(vsn{copy}) i(vsp{copy})" for copy in range(len(offset_sets)))
    grid = drive_grid(low, high)
    controls = [f"dc vvctrl {grid[0]:.6g} {grid[-1]:.6g} {DRIVE_STEP:g}", f"wrdata {name}.txt {probes}"]
    return ring_fit.deck(f"mismatch bench, starving drive of {len(offset_sets)} bias copies, {corner.name}",
                     corner, run_dir, body, controls, cells=[], levels=())


def starving_drive(n_current, p_current):
    """Drive of a starved stage, which charges through one side and discharges through the other."""
    n_current, p_current = np.abs(n_current), np.abs(p_current)
    if np.any(n_current <= 0) or np.any(p_current <= 0) or not np.all(np.isfinite(n_current + p_current)):
        raise ValueError("a starving unit carries no current")
    return 2.0 / (1.0 / n_current + 1.0 / p_current)


def read_drive(path, copies, low, high):
    """Control voltages and the drive of each copy, one column a copy."""
    sweep, values = read_wrdata(path, 2 * copies)
    grid = drive_grid(low, high)
    if sweep.size != grid.size or np.max(np.abs(sweep - grid)) > 1e-6:
        raise SimulationError(f"{Path(path).name} does not sweep {grid[0]:g} to {grid[-1]:g} V in {grid.size} points")
    try:
        drive = starving_drive(values[:, 0::2], values[:, 1::2])
    except ValueError as error:
        raise SimulationError(f"{Path(path).name}: {error}") from error
    return sweep, drive


def predicted_point(grid, drive, nominal, curve, band, home, slope, low, high):
    """Band and vctrl where a seed's ring should run at the fit's frequency.

    f is taken to be the fit's band curve times the starving drive to the power beta, the
    fit's tuning slope over the slope of the nominal drive's log at home. So each band needs
    the drive that makes up its curve's ratio to the fit's band, and of the bands that
    reach it inside the window the one nearest home is picked. In the runs of 83f8f08 the
    first run landed within 2% of the target on every seed at tt and ss_hot and on 17 of
    20 at ff_cold, where one secant step brought the other three in.
    """
    grid, drive, nominal = (np.asarray(values, dtype=float) for values in (grid, drive, nominal))
    if drive.shape != grid.shape or nominal.shape != grid.shape or grid.size < 2:
        raise ValueError("the drive sweeps and the grid differ in length")
    if np.any(drive <= 0) or np.any(nominal <= 0) or np.any(np.diff(drive) <= 0) or np.any(np.diff(nominal) <= 0):
        raise ValueError("the starving drive does not rise with vctrl")
    if not grid[0] <= home <= grid[-1]:
        raise ValueError(f"home {home:g} V lies outside the sweep")
    log_drive, log_nominal = np.log(drive), np.log(nominal)
    gain = np.interp(home, grid, np.gradient(log_nominal, grid))
    beta = slope / gain
    if not np.isfinite(beta) or beta <= 0:
        raise ValueError(f"the drive's exponent {beta:.3g} is not positive")
    needed = {}
    for code in sorted(curve):
        level = np.interp(home, grid, log_nominal) + np.log(curve[band] / curve[code]) / beta
        if log_drive[0] <= level <= log_drive[-1]:
            vctrl = float(np.interp(level, log_drive, grid))
            if low <= vctrl <= high:
                needed[code] = vctrl
    if not needed:
        raise ValueError("no band matches the nominal drive inside the window")
    choice = min(sorted(needed), key=lambda code: abs(needed[code] - home))
    return choice, needed[choice]


def tuning_slope(fit):
    """Relative tuning slope d(ln f)/d(vctrl) of the fit's band near lock, per volt."""
    vctrl = np.asarray(fit["vctrl"], dtype=float)
    frequency = np.asarray(fit["f"], dtype=float)
    if vctrl.size < 2 or np.ptp(vctrl) <= 0 or np.any(frequency <= 0):
        raise SimulationError("the fit's table has no slope")
    slope = np.polyfit(vctrl, np.log(frequency), 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise SimulationError(f"the fit's frequency does not rise with vctrl (slope {slope:.3g} /V)")
    return float(slope)


def next_point(points, units_of, slope, home, low, high, target=TARGET, step=TUNE_STEP, pick_band=True):
    """Band and control voltage of a seed's next run, from its runs so far.

    points holds (band, vctrl, f) of each run. After the first run, with pick_band, f is taken
    to follow the conducting units and to rise as exp(slope * vctrl), and the band whose
    needed voltage lies nearest home is picked. Otherwise, and on later runs, the band stays
    and a secant step in vctrl follows, with the slope from the last two runs on the band,
    of at most `step`. A step that would leave the window stops at its edge, and from the
    edge the band moves by one.
    """
    band, vctrl, frequency = points[-1]
    wanted = np.log(target / frequency)
    if len(points) == 1 and pick_band:
        needed = {code: vctrl + (wanted - np.log(units_of(code) / units_of(band))) / slope for code in range(16)}
        inside = {code: value for code, value in needed.items() if low <= value <= high}
        if not inside:
            raise SimulationError(f"no band reaches {target / 1e9:g} GHz inside the window "
                                  f"(band {band} at {vctrl * 1e3:.1f} mV ran at {frequency / 1e9:.4f} GHz)")
        choice = min(sorted(inside), key=lambda code: abs(inside[code] - home))
        return choice, float(inside[choice])
    same = [point for point in points[:-1] if point[0] == band and point[1] != vctrl]
    if same:
        _, other_v, other_f = same[-1]
        measured = (np.log(frequency) - np.log(other_f)) / (vctrl - other_v)
        if np.isfinite(measured) and measured > 0:
            slope = measured
    move = float(np.clip(wanted / slope, -step, step))
    new = float(np.clip(vctrl + move, low, high))
    if new != vctrl:
        return band, new
    shifted = band + (1 if wanted > 0 else -1)
    if not 0 <= shifted <= 15:
        raise SimulationError(f"no band reaches {target / 1e9:g} GHz inside the window "
                              f"(band {band} at {vctrl * 1e3:.1f} mV ran at {frequency / 1e9:.4f} GHz)")
    return shifted, vctrl


# measurement

# measurement

def cycle_figures(time, waves, vdd):
    """Spacing errors (one cycle x pairs, seconds), duty of each phase (%) and frequency (Hz).

    waves holds the eight buffer outputs in phase order. The cycle starts at the first rising
    edge of any phase and ends at that phase's next rising edge, which gives the period, so a
    seed's own frequency sets its ideal spacing. Every other phase takes the edge nearest its
    ideal time, which must lie within half a period of it. Column k is the spacing from phase
    k to phase k+1, as in measure.spacing_errors.
    """
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[1] != PHASES:
        raise ValueError(f"need {PHASES} phase columns, got shape {waves.shape}")
    rises = [measure.crossings(time, waves[:, k], vdd / 2, "rise") for k in range(PHASES)]
    first = min(range(PHASES), key=lambda k: rises[k][0])
    if rises[first].size < 2:
        raise ValueError(f"phase {first} rises only once, so the run holds no whole cycle")
    start = rises[first][0]
    period = rises[first][1] - start

    cycle = [start]
    for step in range(1, PHASES):
        ideal = start + step * period / PHASES
        edges = rises[(first + step) % PHASES]
        nearest = edges[np.argmin(np.abs(edges - ideal))]
        if abs(nearest - ideal) >= period / 2:
            raise ValueError(f"phase {(first + step) % PHASES} has no rising edge within half a period of its place")
        cycle.append(nearest)
    cycle.append(start + period)

    # back into pair order, pair k from phase k to phase k + 1
    errors = np.roll(np.diff(cycle) - period / PHASES, first)[np.newaxis, :]
    return errors, pulse_duty(time, waves, vdd, period), 1.0 / period


def pulse_duty(time, waves, vdd, period):
    """Duty of each column (%) from its first whole pulse at half the supply, high or low.

    A column that starts high gives its first low pulse, whose width is the period less the
    high time.
    """
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[1] != PHASES:
        raise ValueError(f"need {PHASES} columns, got shape {waves.shape}")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period {period} is not a positive number")
    duty = []
    for k in range(PHASES):
        edges = {}
        for edge in ("rise", "fall"):
            try:
                edges[edge] = measure.crossings(time, waves[:, k], vdd / 2, edge)
            except ValueError:
                edges[edge] = np.array([])
        if edges["rise"].size == 0 or edges["fall"].size == 0:
            raise ValueError(f"column {k} holds no whole pulse")
        rise, fall = edges["rise"][0], edges["fall"][0]
        width = abs(fall - rise)
        duty.append(100 * (width if rise < fall else period - width) / period)
    return np.array(duty)


def worst_spacing(errors):
    """Largest spacing deviation in magnitude over every cycle and pair."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no spacing errors to judge")
    return float(np.max(np.abs(errors)))


def systematic_spacing(errors):
    """Mean deviation of each pair over the cycles, the nominal run's systematic error."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] == 0:
        raise ValueError("no spacing errors to judge")
    return errors.mean(axis=0)


def kick_thresholds(output):
    """Threshold magnitude of each stage's kick device, as the nominal run prints them."""
    values = []
    for k in range(STAGES):
        match = re.search(rf"^@n\.xvco\.xs{k}\.nkick\[vth\]\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"no threshold printed for the kick device of stage {k}")
        try:
            value = abs(float(match.group(1)))
        except ValueError as error:
            raise SimulationError(f"kick threshold of stage {k} is not a number") from error
        if not np.isfinite(value) or value == 0:
            raise SimulationError(f"kick threshold of stage {k} is {value}")
        values.append(value)
    return np.array(values)


def detect_margin(detect, vdd, thresholds):
    """How far the lowest detect level stays above the kick device's turn-on, in volts.

    The kick device is a PMOS from vdd with detect on its gate, so it turns on once detect
    falls below vdd less its threshold. detect holds one column a stage and thresholds one
    value a stage, and the smallest margin over the stages is returned.
    """
    detect = np.asarray(detect, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if detect.ndim != 2 or detect.shape[0] == 0 or detect.shape[1] != thresholds.size:
        raise ValueError("need one detect column and one threshold a stage")
    if not np.all(np.isfinite(detect)):
        raise ValueError("a detect level is not a number")
    return float(np.min(detect.min(axis=0) - (vdd - thresholds)))


def read_run(path, stop, ring=False):
    """Time, the eight phases and the four detect nodes of one run's wave file.

    With ring the file also holds the eight ring nodes after the detect nodes, and they
    come back as a fourth item. The file must reach the run's stop time, since an aborted
    run can leave a short file.
    """
    time, values = read_wrdata(path, PHASES + STAGES + (PHASES if ring else 0))
    time, values = ring_fit.distinct_times(time, values)
    if time[-1] < stop - STEP:
        raise SimulationError(f"{Path(path).name} ends at {time[-1] * 1e12:.0f} ps, before {stop * 1e12:.0f} ps")
    found = (time, values[:, :PHASES], values[:, PHASES:PHASES + STAGES])
    return found + (values[:, PHASES + STAGES:],) if ring else found


def seed_row(seed, errors, duty, frequency):
    return {"seed": seed, "spacing_ps": 1e12 * worst_spacing(errors), "duty_min_pct": float(np.min(duty)),
            "duty_max_pct": float(np.max(duty)), "frequency_ghz": frequency / 1e9}


def write_seed_table(path, rows):
    lines = ["seed,worst_spacing_ps,duty_min_pct,duty_max_pct,frequency_ghz,band,vctrl_mv,first_run_ghz,runs"]
    lines += [f"{row['seed']},{row['spacing_ps']:.4f},{row['duty_min_pct']:.4f},{row['duty_max_pct']:.4f},"
              f"{row['frequency_ghz']:.5f},{row['band']},{row['vctrl_mv']:.2f},{row['first_ghz']:.4f},{row['runs']}"
              for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def spread(pairs, duty, nominal_pairs, nominal_duty):
    """RMS deviation from the nominal run of each seed's pair spacing (s) and phase duty (%).

    pairs and duty hold one row a seed and one column a pair or phase, pairs as the mean
    over the cycles. These are the figures that the architecture's sigma budgets speak of.
    """
    pairs, duty = np.asarray(pairs, dtype=float), np.asarray(duty, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != PHASES or duty.shape != pairs.shape or pairs.shape[0] == 0:
        raise ValueError(f"need one row of {PHASES} pairs and phases a seed")
    if not (np.all(np.isfinite(pairs)) and np.all(np.isfinite(duty))):
        raise ValueError("a pair or duty figure is not a number")
    spacing = np.sqrt(np.mean(np.square(pairs - np.asarray(nominal_pairs, dtype=float))))
    cycle = np.sqrt(np.mean(np.square(duty - np.asarray(nominal_duty, dtype=float))))
    return float(spacing), float(cycle)


def phase_lines(seed, errors, duty, ring):
    """Rows of the phase table: each pair's mean spacing error over the cycles and each phase's duty."""
    pairs = systematic_spacing(errors)
    return [f"{seed},{k},{1e12 * pairs[k]:.4f},{duty[k]:.4f},{ring[k]:.4f}" for k in range(PHASES)]


def summary(rows, seeds=SEEDS):
    """Figures over the seeds. Every seed must be there, since a missing one is a failed run."""
    ran = [row["seed"] for row in rows]
    missing = [seed for seed in seeds if seed not in ran]
    if missing or len(ran) != len(seeds):
        raise SimulationError(f"seeds without a result: {missing or 'duplicates'}")
    return {"spacing_error_ps": max(row["spacing_ps"] for row in rows),
            "samples": len(rows),
            "duty_min_pct": min(row["duty_min_pct"] for row in rows),
            "duty_max_pct": max(row["duty_max_pct"] for row in rows)}


def ring_frequency(time, phases, vdd):
    """Frequency from the rising edges of all eight phases, an eighth of a period apart.

    It needs only three edges in all, so it reads a seed far below the target whose phase
    0 rises only once in the run. The order of the phases does not matter.
    """
    edges = []
    for k in range(phases.shape[1]):
        try:
            edges.append(measure.crossings(time, phases[:, k], vdd / 2, "rise"))
        except ValueError:
            continue
    edges = np.sort(np.concatenate(edges)) if edges else np.array([])
    if edges.size < 3:
        raise ValueError(f"only {edges.size} phase edges in the run")
    return 1.0 / (PHASES * measure.mean_period(edges))


def run_one(corner, run_dir, job, seed, offsets, band, vctrl, attempt=0):
    """One transient: its log, the frequency from every phase and the wave (time, phases, detect, ring)."""
    name = run_name(seed, attempt)
    library, snapshot = job
    stop = SETTLE + (NOMINAL_PERIODS if seed is None else MEASURE_PERIODS) / TARGET
    output = run_deck(build_deck(corner, run_dir, library, snapshot, seed, offsets, band, vctrl, stop, name),
                      run_dir, name, tolerate=ring_fit.TOLERATED)
    wave = read_run(Path(run_dir) / f"{name}.txt", stop, ring=True)
    try:
        frequency = ring_frequency(*wave[:2], corner.vdd)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error
    return output, frequency, wave


def figures_of(name, wave, vdd):
    """Spacing errors, buffer duty, frequency and ring node duty of one run."""
    time, phases, detect, ring = wave
    try:
        errors, duty, frequency = cycle_figures(time, phases, vdd)
        return errors, duty, frequency, pulse_duty(time, ring, vdd, 1 / frequency)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error


def within(frequency, target=TARGET, tolerance=TUNE_TOLERANCE):
    return abs(100 * (frequency / target - 1)) <= tolerance


def run_seed(corner, run_dir, job, seed, offsets, start, home, unit_count, slope):
    """A seed brought to the target from its predicted point: its row and its phase rows."""
    low, high = ring_fit.WINDOW_EDGE, corner.vdd - ring_fit.WINDOW_EDGE
    band, vctrl = start
    points = []
    for attempt in range(TUNE_RUNS):
        if points:
            band, vctrl = next_point(points, unit_count.units, slope, home, low, high, pick_band=False)
        _, frequency, wave = run_one(corner, run_dir, job, seed, offsets, band, vctrl, attempt)
        points.append((band, vctrl, frequency))
        if within(frequency):
            errors, duty, frequency, ring = figures_of(run_name(seed, attempt), wave, corner.vdd)
            row = seed_row(seed, errors, duty, frequency)
            row.update({"band": band, "vctrl_mv": 1e3 * vctrl, "first_ghz": points[0][2] / 1e9,
                        "runs": len(points), "ring_duty_min_pct": float(np.min(ring)),
                        "ring_duty_max_pct": float(np.max(ring))})
            row.update({"pairs": systematic_spacing(errors), "duty": duty})
            return row, phase_lines(seed, errors, duty, ring)
    raise SimulationError(f"seed {seed} is not within {TUNE_TOLERANCE:g}% of {TARGET / 1e9:g} GHz after "
                          f"{TUNE_RUNS} runs: " + ", ".join(f"band {b} at {v * 1e3:.1f} mV {f / 1e9:.4f} GHz"
                                                            for b, v, f in points))


def predicted_points(corner, run_dir, library, devices, offsets, fit, slope):
    """Each seed's first band and vctrl, from one DC sweep of every seed's bias copies."""
    low, high = ring_fit.WINDOW_EDGE, corner.vdd - ring_fit.WINDOW_EDGE
    name = "mismatch_drive"
    sets = [drive_offsets(devices, np.zeros(len(devices)), 0)]
    sets += [drive_offsets(devices, values, copy + 1) for copy, values in enumerate(offsets)]
    try:
        text = drive_deck(corner, run_dir, library, sets, low, high, name)
    except NetlistError as error:
        raise SimulationError(f"drive sweep: {error}") from error
    run_deck(text, run_dir, name, tolerate=ring_fit.TOLERATED)
    grid, drive = read_drive(Path(run_dir) / f"{name}.txt", len(sets), low, high)
    points = []
    for copy in range(1, len(sets)):
        try:
            points.append(predicted_point(grid, drive[:, copy], drive[:, 0], fit["curve"], fit["band"],
                                          fit["long_vctrl"], slope, low, high))
        except ValueError as error:
            raise SimulationError(f"drive sweep, copy {copy}: {error}") from error
    return points


def lock_fit(corner, run_dir):
    """The step bench's ring fit at lock, with band 8 at the window edges run only where it ranks.

    As ring_fit.fit_ring with at_lock and no divider, bands 0, 8 and 15 at the preset voltage
    give the band curve and the controller's count rule its reachable bands. One secant step
    from preset on the band gives the lock voltage, and a short lock run there the snapshot.
    Band 8 at both window edges only ranks two reachable bands by their lock estimates, so it
    runs only where the count reaches more than one. Returns the fit's band, lock voltage,
    table, band curve and snapshot.
    """
    progress(f"preset voltage at {corner.name}: pump, dummy buffer, bias and filter")
    preset = ring_fit.preset_voltage(corner, run_dir)
    low, high = ring_fit.WINDOW_EDGE, corner.vdd - ring_fit.WINDOW_EDGE
    if not low < preset < high:
        raise SimulationError(f"preset vctrl {preset:.3f} V lies outside the control window")

    progress(f"ring fit: bands {', '.join(map(str, ring_fit.KNOT_BANDS))} at the preset {preset * 1e3:.1f} mV")
    knots = ring_fit.ring_runs(corner, run_dir, "knots", [(band, preset, ring_fit.fit_run_length(ring_fit.slow_guess(band)))
                                                          for band in ring_fit.KNOT_BANDS])
    try:
        curve = ring_fit.band_curve({band: run[0] for band, run in zip(ring_fit.KNOT_BANDS, knots)})
        reachable = reachable_bands([curve[code] for code in range(16)], ring_fit.DIVIDE, ring_fit.F_REF)
    except ValueError as error:
        raise SimulationError(f"band choice: {error}") from error
    if len(reachable) == 1:
        band = reachable[0]
    else:
        progress(f"ring fit: band {ring_fit.TUNING_BAND} at {low * 1e3:.0f} and {high * 1e3:.0f} mV "
                 f"to rank bands {', '.join(map(str, reachable))}")
        length = ring_fit.fit_run_length(ring_fit.TABLE_SLOW * ring_fit.slow_guess(ring_fit.TUNING_BAND))
        edges = ring_fit.ring_runs(corner, run_dir, "edges", [(ring_fit.TUNING_BAND, low, length),
                                                              (ring_fit.TUNING_BAND, high, length)])
        try:
            tuning = ring_fit.tuning_curve([(low, edges[0][0]), (preset, curve[ring_fit.TUNING_BAND]),
                                            (high, edges[1][0])])
            reachable, _, band = ring_fit.controller_pick({"curve": curve, "tuning": tuning, "low": low,
                                                           "high": high}, ring_fit.DIVIDE)
        except ValueError as error:
            raise SimulationError(f"band choice: {error}") from error
    progress(f"band choice: reachable {', '.join(map(str, reachable))}, band {band} run")

    # one secant step from preset, then the short lock run that leaves the snapshot
    length = ring_fit.fit_run_length(ring_fit.TABLE_SLOW * curve[band])
    second = ring_fit.secant_start(preset, curve[band], ring_fit.F_TARGET, low, high)
    runs = ring_fit.ring_runs(corner, run_dir, "secant", [(band, second, length)])
    try:
        lock = ring_fit.secant_vctrl(preset, curve[band], second, runs[0][0], ring_fit.F_TARGET, low, high)
    except ValueError as error:
        raise SimulationError(f"lock voltage: {error}") from error
    runs += ring_fit.ring_runs(corner, run_dir, "lock", [(band, lock, ring_fit.fit_run_length(ring_fit.F_TARGET))],
                               ring_fit.SNAPSHOT)
    error = 100 * (runs[1][0] / ring_fit.F_TARGET - 1)
    if abs(error) > ring_fit.LOCK_FIT_LIMIT:
        raise SimulationError(f"the lock run misses {ring_fit.F_TARGET:.4g} Hz by {error:.3f}%")
    table = sorted([(preset, curve[band]), (second, runs[0][0]), (lock, runs[1][0])])
    return {"band": band, "long_vctrl": lock, "curve": curve, "vctrl": np.array([v for v, _ in table]),
            "f": np.array([f for _, f in table]), "snapshot": Path(run_dir) / ring_fit.SNAPSHOT}


def run(corner, run_dir, seeds=SEEDS, group=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        unit_count = units.read(units.netlist_path(corner))
        library = subcircuits(library_text(corner, run_dir))
        devices, cells, gates = layout(library)
    except NetlistError as error:
        raise SimulationError(f"netlist: {error}") from error

    fit = lock_fit(corner, run_dir)
    slope = tuning_slope(fit)
    try:
        snapshot = snapshot_lines(Path(fit["snapshot"]).read_text())
    except OSError as error:
        raise SimulationError(f"no snapshot from the ring fit: {error}") from error
    job = (library, snapshot)
    offsets = [seed_offsets(seed, cells, group, gates) for seed in seeds]
    starts = predicted_points(corner, run_dir, library, devices, offsets, fit, slope)
    progress(f"mismatch: band {fit['band']} at {fit['long_vctrl'] * 1e3:.1f} mV, {len(devices)} devices, "
             f"nominal run and {len(seeds)} seeds" + (f", offsets in {group} only" if group else ""))

    output, _, wave = run_one(corner, run_dir, job, None, None, fit["band"], fit["long_vctrl"])
    errors, duty, frequency, ring = figures_of(run_name(None, 0), wave, corner.vdd)
    detect = wave[2]
    pairs = systematic_spacing(errors)
    margin = detect_margin(detect, corner.vdd, kick_thresholds(output))
    nominal = ["pair,spacing_error_ps,phase,duty_pct,ring_duty_pct"]
    nominal += [f"{k}-{(k + 1) % PHASES},{1e12 * pairs[k]:.4f},{k},{duty[k]:.4f},{ring[k]:.4f}"
                for k in range(PHASES)]
    (run_dir / "mismatch_nominal.csv").write_text("\n".join(nominal) + "\n")
    figures = {"systematic_spacing_ps": 1e12 * float(np.max(np.abs(pairs))),
               "detect_margin_mv": 1e3 * margin,
               "units": unit_count.units(fit["band"]),
               "nominal_frequency_ghz": frequency / 1e9,
               "nominal_duty_min_pct": float(np.min(duty)),
               "nominal_duty_max_pct": float(np.max(duty)),
               "nominal_ring_duty_min_pct": float(np.min(ring)),
               "nominal_ring_duty_max_pct": float(np.max(ring))}
    for k in range(PHASES):
        figures[f"nominal_spacing_{k}_ps"] = 1e12 * float(pairs[k])
    for k in range(PHASES):
        figures[f"nominal_duty_{k}_pct"] = float(duty[k])

    rows = []
    phases = ["seed,pair,spacing_error_ps,duty_pct,ring_duty_pct"]
    for seed, values, start in zip(seeds, offsets, starts):
        row, lines = run_seed(corner, run_dir, job, seed, values, start, fit["long_vctrl"], unit_count, slope)
        rows.append(row)
        phases += lines
        progress(f"seed {seed}: {row['first_ghz']:.3f} GHz at band {start[0]} and {1e3 * start[1]:.1f} mV, "
                 f"band {row['band']} at {row['vctrl_mv']:.1f} mV after {row['runs']} runs, worst spacing "
                 f"{row['spacing_ps']:.3f} ps, duty {row['duty_min_pct']:.2f} to {row['duty_max_pct']:.2f}%")
        write_seed_table(run_dir / "mismatch_seeds.csv", rows)
        (run_dir / "mismatch_phases.csv").write_text("\n".join(phases) + "\n")
    spacing_sigma, duty_sigma = spread([row["pairs"] for row in rows], [row["duty"] for row in rows], pairs, duty)
    figures.update({"spacing_sigma_ps": 1e12 * spacing_sigma, "duty_sigma_pct": duty_sigma})
    return {**summary(rows, seeds), **figures, "band": fit["band"], "lock_vctrl_mv": 1e3 * fit["long_vctrl"],
            "seed_runs": sum(row["runs"] for row in rows),
            "ring_duty_min_pct": min(row["ring_duty_min_pct"] for row in rows),
            "ring_duty_max_pct": max(row["ring_duty_max_pct"] for row in rows)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--run-dir")
    parser.add_argument("--group", choices=sorted(GROUPS),
                        help="offsets in one block group only, for the split runs outside sign-off")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, "mismatch", args.run_dir)
    return print_figures("mismatch", corner, lambda: run(corner, run_dir, group=args.group))


if __name__ == "__main__":
    sys.exit(main())
