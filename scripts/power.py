#!/usr/bin/env python3
"""Macro power by block at 4 GHz, open loop, not run in CI.

The script copies the macro subcircuit from spice/datring.sp with every group of instances
on a supply port of its own, and runs that copy open loop at N = 16. vctrl comes from a
source at the voltage where the controller's band runs 4 GHz, found by the ring fit of the
step bench or, with --tables, read from the characterisation's ring table. ref runs at
250 MHz and cp_en stays low, so the pump idles with its bias on and its pulses in lock are
left out. Each supply's current is averaged over whole ring periods once
the start has settled.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import measure, ring_fit, tables  # noqa: E402
from datring.measure import window_mean  # noqa: E402
from datring.netlist import NetlistError, join_continuations  # noqa: E402
from datring.ring_fit import (DIVIDE, F_REF, F_TARGET, NDIV_CODE, TOLERATED, band_lines, control,  # noqa: E402
                              deck, distinct_times, edge_band, levels_present, ndiv_lines, ring_kick,
                              trim_lines)
from datring.spice import CORNERS, SimulationError, child_cpu, level, read_wrdata, run_deck  # noqa: E402
from datring.tables import INDEX_STRIDE, TableError, lock_at, read_point, read_trim_table  # noqa: E402

MACRO = level("datring")
COPY = "datring_power"

# Groups in table order: name, row, supply source, instances. The loop filter has no supply
# and sits with the loop. The dummy tap loads are spare tspc_div2 flops that the
# architecture's power table has no row for, so they get one of their own.
GROUPS = [
    ("ring", "Ring and vi_stage", "vring", ["xvco"]),
    ("buffers", "Eight phase buffers and eight tap buffers", "vbuffers",
     [f"xph{k}" for k in range(8)] + [f"xtap{k}" for k in range(8)]),
    ("divider", "Divider", "vdivider", ["xdiv"]),
    ("tap_loads", "Dummy tap loads on tap1 to tap7", "vtaploads", [f"xdummy{k}" for k in range(1, 8)]),
    ("loop", "PFD, pump, cp_buffer, bias", "vloop", ["xpfd", "xcp", "xbuf", "xlf", "xbias"]),
]
PASSIVE = {"xlf"}

# budget of each row in mW, from the power table in Spacing, duty cycle, jitter and power
# budgets of the architecture
BUDGET_MW = {"ring": 3.5, "buffers": 2.0, "divider": 0.6, "loop": 0.4}
CONTROLLER_BUDGET_MW = 0.5
TOTAL_BUDGET_MW = 7.0

# The divider and the tap loads come up from zero after the operating point, as in the ring
# fits, since their dynamic nodes leave it open.
RAMPED = {"divider", "tap_loads"}
RAMP = 200e-12

# The ring fits' periods agree within 0.02% after 0.45 ns and the divider's fb is regular
# after 1 ns, so the window starts at the first ph0 rise after SETTLE and holds WINDOW_FB
# whole fb periods, which are whole ring, divider and reference periods.
SETTLE = 2e-9
WINDOW_FB = 2
STEP = 2e-12
REF_EDGE = 20e-12

# Each group's mean over the first and the second fb period of the window must agree within
# SETTLED_SHARE of its mean, or within SETTLED_FLOOR for a group that draws almost nothing.
SETTLED_SHARE = 0.02
SETTLED_FLOOR = 1e-6

# The ring must run within FREQUENCY_LIMIT of 4 GHz in the window.
FREQUENCY_LIMIT = 0.01

COLUMNS = ["ph0", "fb"] + [source for _, _, source, _ in GROUPS] + ["vvctrl"]


# macro copy

def macro_subcircuit(text, name="datring"):
    """Port names and instance lines (name, nodes, cell) of one subcircuit, with + lines joined.

    Anything in the body other than an instance fails, so that no device escapes the groups.
    """
    try:
        lines = join_continuations(text)
    except NetlistError as error:
        raise SimulationError(str(error)) from None
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise SimulationError(f"{len(starts)} definitions of subcircuit {name}, not one")
    ports, body = lines[starts[0]].split()[2:], []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise SimulationError(f"subcircuit {name} has no .ends")
    instances = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or any("=" in word for word in words) or len(words) < 3:
            raise SimulationError(f"line of {name} not understood: {line}")
        instances.append((words[0].lower(), words[1:-1], words[-1]))
    return ports, instances


def group_of(instances, groups=GROUPS):
    """Group name of every instance, failing on an instance in no group or a member missing."""
    found = {}
    for group, _, _, members in groups:
        for member in members:
            found[member] = group
    names = [instance for instance, _, _ in instances]
    stray = [instance for instance in names if instance not in found]
    if stray:
        raise SimulationError("instances in no group: " + ", ".join(stray))
    missing = [member for member in found if member not in names]
    if missing:
        raise SimulationError("group members not in the macro: " + ", ".join(missing))
    if len(set(names)) != len(names):
        raise SimulationError("an instance name is repeated")
    return {instance: found[instance] for instance in names}


def supply_port(group):
    return f"vdd_{group}"


def split_macro(text, groups=GROUPS):
    """The macro subcircuit as COPY, each group's vdd on a port of its own after vss.

    An instance with a supply must have vdd as its first node and nowhere else, and a passive
    one no vdd at all.
    """
    ports, instances = macro_subcircuit(text)
    if ports.count("vdd") != 1 or "vss" not in ports:
        raise SimulationError("the macro must have one vdd port and a vss port")
    owner = group_of(instances, groups)
    lines = [f"* {COPY}: the datring macro with a supply port per group, written by scripts/power.py"]
    new_ports = [port for port in ports if port != "vdd"]
    new_ports[new_ports.index("vss") + 1:new_ports.index("vss") + 1] = [supply_port(g) for g, _, _, _ in groups]
    lines.append(f".subckt {COPY} " + " ".join(new_ports))
    for instance, nodes, cell in instances:
        count = nodes.count("vdd")
        if instance in PASSIVE:
            if count:
                raise SimulationError(f"{instance} is passive but connects to vdd")
        elif count != 1 or nodes[0] != "vdd":
            raise SimulationError(f"{instance} must take vdd on its first node only")
        nodes = [supply_port(owner[instance]) if node == "vdd" else node for node in nodes]
        lines.append(" ".join([instance] + nodes + [cell]))
    lines.append(f".ends {COPY}")
    return "\n".join(lines) + "\n", new_ports


# operating point

def controller_point(corner, folder=tables.CHARACTERISATION):
    """Band the controller keeps at N = 16, its trim, and the vctrl where it runs 4 GHz.

    From the characterisation's tables at the corner. Where a count can reach two bands,
    the one whose lock lies nearer the window's edge runs, as in the transistor benches.
    """
    try:
        point = read_point(folder, corner.name)
        trims = read_trim_table()
    except TableError as error:
        raise SimulationError(str(error)) from error
    reachable = point.reachable(DIVIDE)
    if not reachable:
        raise SimulationError(f"no band is reachable at N = {DIVIDE}")
    estimates = {band: lock_at(point, band, F_TARGET, F_TARGET)[0] for band in reachable}
    band = edge_band(estimates, *point.window)
    vctrl, clipped, _ = lock_at(point, band, F_TARGET, F_TARGET)
    if clipped:
        raise SimulationError(f"band {band} does not reach {F_TARGET:g} Hz inside the window")
    return {"band": band, "trim": trims[NDIV_CODE * INDEX_STRIDE + band], "vctrl": vctrl,
            "reachable": reachable, "source": "the characterisation's ring table"}


def fitted_point(corner, run_dir):
    """Band, trim and 4 GHz vctrl from the step bench's ring fit at the corner, run here."""
    fit = ring_fit.fit_ring(corner, run_dir, at_lock=True, divider=False)
    return {"band": fit["band"], "trim": fit["trim"], "vctrl": fit["long_vctrl"], "reachable": fit["reachable"],
            "source": f"a ring fit, whose lock run came {fit['fit_error_pct']:+.3f}% off 4 GHz"}


# deck

def power_lines(vdd, pick, copy_path, ports, groups=GROUPS):
    body = [f".include {copy_path}"]
    for group, _, source, _ in groups:
        value = f"pwl(0 0 {RAMP:g} {vdd:g})" if group in RAMPED else f"{vdd:g}"
        body.append(f"{source} {supply_port(group)} 0 {value}")
    body += control("pd", "pd", 0) + control("preset", "preset", 0) + control("cpen", "cp_en", 0)
    body += band_lines(pick["band"], vdd) + trim_lines(pick["trim"], vdd) + ndiv_lines(vdd)
    body += [f"vvctrl vctrl 0 {pick['vctrl']:.6g}"]
    high = 1 / F_REF / 2 - REF_EDGE
    body += [f"vref ref_drive 0 pulse(0 {vdd:g} {1 / F_REF / 4:g} {REF_EDGE:g} {REF_EDGE:g} {high:g} {1 / F_REF:g})",
             "rref ref_drive ref 100"]
    nodes = ["0" if port == "vss" else port for port in ports]
    body += ["xmacro " + " ".join(nodes) + f" {COPY}", "cfb fb 0 {1f*cap_scale}", "cslip slip 0 {1f*cap_scale}"]
    body += [f"xlane{k} ph{k} 0 lane_load" for k in range(8)]
    body += [ring_kick("xmacro.", vdd), ".options klu"]
    return body


def stop_time():
    """End of the run, half an fb period after the window's nominal end."""
    return SETTLE + (WINDOW_FB + 0.5) * DIVIDE / F_TARGET


def power_deck(corner, run_dir, pick, copy_path, ports):
    body = power_lines(corner.vdd, pick, copy_path, ports)
    vectors = " ".join(f"v({name})" if name in ("ph0", "fb") else f"i({name})" for name in COLUMNS)
    controls = [f"tran {STEP:.3g} {stop_time():.6g} 0 {STEP:.3g}", f"wrdata power.txt {vectors}"]
    return deck("macro power by block", corner, run_dir, body, controls,
                levels=levels_present(("vco", "divider", "lane_load", "tap_load")))


# measurement

def measure_power(time, values, vdd, groups=GROUPS):
    """Power per group in W from the run's columns, as COLUMNS orders them.

    The window runs from the first ph0 rise after SETTLE over WINDOW_FB * DIVIDE ring
    periods, which must hold WINDOW_FB fb rises.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(COLUMNS):
        raise ValueError(f"expected {len(COLUMNS)} columns, got shape {values.shape}")
    time, values = distinct_times(time, values)
    rises = measure.crossings(time, values[:, 0], vdd / 2)
    rises = rises[rises >= SETTLE]
    periods = WINDOW_FB * DIVIDE
    if rises.size < periods + 1:
        raise ValueError(f"{rises.size} ph0 rises after {SETTLE * 1e9:g} ns, fewer than {periods + 1}")
    start, stop = rises[0], rises[periods]
    frequency = periods / (stop - start)
    if abs(frequency / F_TARGET - 1) > FREQUENCY_LIMIT:
        raise ValueError(f"the ring runs {frequency / 1e9:.4f} GHz, not within "
                         f"{100 * FREQUENCY_LIMIT:g}% of {F_TARGET / 1e9:g} GHz")
    try:
        fb = measure.crossings(time, values[:, 1], vdd / 2)
    except ValueError:
        fb = np.array([])
    held = int(np.count_nonzero((fb >= start) & (fb < stop)))
    if held != WINDOW_FB:
        raise ValueError(f"{held} fb rises in the window of {periods} ring periods, not {WINDOW_FB}")
    middle = rises[periods // 2]
    found = {}
    for column, (group, _, source, _) in enumerate(groups, start=2):
        current = values[:, column]
        mean = window_mean(time, current, start, stop)
        early, late = window_mean(time, current, start, middle), window_mean(time, current, middle, stop)
        if abs(late - early) > SETTLED_SHARE * abs(mean) + SETTLED_FLOOR:
            raise ValueError(f"{source} has not settled: {-1e6 * early:.2f} then {-1e6 * late:.2f} uA")
        found[group] = -vdd * mean
    vctrl_current = window_mean(time, values[:, len(groups) + 2], start, stop)
    return found, {"start": start, "stop": stop, "frequency": frequency, "vctrl_current": vctrl_current}


def figures_from_run(path, vdd):
    """Power per group and the window from the run's wrdata file."""
    try:
        time, values = read_wrdata(path, len(COLUMNS))
    except ValueError as error:
        raise SimulationError(f"{path}: not a wrdata file: {error}") from error
    try:
        return measure_power(time, values, vdd)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error


def table(found, window, vctrl, corner_name, groups=GROUPS):
    """The power table in Markdown, the architecture's budget beside each row."""
    rows = [f"| Block at {corner_name}, 4 GHz | Power, mW | Budget, mW |", "|---|---|---|"]
    for group, label, _, _ in groups:
        budget = BUDGET_MW.get(group)
        rows.append(f"| {label} | {1e3 * found[group]:.3f} | {budget if budget is not None else 'no row'} |")
    rows.append(f"| Controller | not measured, digital and not in the transistor netlist | {CONTROLLER_BUDGET_MW} |")
    total = sum(found.values())
    rows.append(f"| Total of the measured rows | {1e3 * total:.3f} | {TOTAL_BUDGET_MW}, against 20 |")
    rows.append("")
    rows.append(f"The window runs {1e9 * window['start']:.3f} to {1e9 * window['stop']:.3f} ns, "
                f"{WINDOW_FB * DIVIDE} ring periods at {window['frequency'] / 1e9:.4f} GHz. The vctrl source "
                f"delivers {1e6 * -vctrl * window['vctrl_current']:.4f} uW, counted in no row.")
    return "\n".join(rows)


def run(corner, run_dir, from_tables=False):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    pick = controller_point(corner) if from_tables else fitted_point(corner, run_dir / "fit")
    text, ports = split_macro(MACRO.read_text())
    copy_path = run_dir / f"{COPY}.sp"
    copy_path.write_text(text)
    before = child_cpu()
    run_deck(power_deck(corner, run_dir, pick, copy_path.resolve(), ports), run_dir, "power", tolerate=TOLERATED)
    cpu = child_cpu() - before
    found, window = figures_from_run(run_dir / "power.txt", corner.vdd)
    return pick, found, window, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run-dir", help="folder for the deck, build/power/CORNER by default")
    parser.add_argument("--tables", action="store_true",
                        help="take band and vctrl from the characterisation's tables instead of a ring fit")
    args = parser.parse_args(argv)
    corner = CORNERS[args.corner]
    # ngspice runs in the run folder, so the deck's includes must not be relative to here
    run_dir = Path(args.run_dir or ROOT / "build" / "power" / corner.name).resolve()
    started = time.time()
    try:
        pick, found, window, cpu = run(corner, run_dir, args.tables)
    except (SimulationError, ValueError, OSError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1
    print(f"Open loop at {corner.name}, N = {DIVIDE}: band {pick['band']} (reachable {pick['reachable']}), "
          f"trim {pick['trim']}, vctrl {1e3 * pick['vctrl']:.2f} mV from {pick['source']}, "
          f"ref at {F_REF / 1e6:g} MHz, cp_en low. The pump idles with its bias on, and its pulses in lock "
          f"are left out.")
    print()
    print(table(found, window, pick["vctrl"], corner.name))
    print()
    print(f"ngspice CPU {cpu:.1f} s for the power run, {child_cpu():.1f} s in all, "
          f"{time.time() - started:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
