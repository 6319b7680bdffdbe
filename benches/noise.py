#!/usr/bin/env python3
"""Noise bench: random jitter estimated from .noise of each block and the ring's impulse sensitivity.

Simplifications, made to cut the run time toward 4 CPU minutes a corner. The fit runs only the
controller's band choice (ring_fit.band_fit), no f(vctrl) table. Each mode's ISF comes from 20
kicks, the specification's lower end, spaced 1.382 periods. The divider, the PFD and phase
buffer 0 are taken node by node along the edge that matters, each node frozen at its
switching point with the rest of its cell held, and the whole bandwidth of its noise folds
into the edge rate. The tap buffer ahead of the divider is not counted.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import ring_fit  # noqa: E402
from datring.blocks import TRIM_NOMINAL, filter_values, pfd_timing, pump_average, pump_currents  # noqa: E402
from datring import measure, model, noise  # noqa: E402
from datring.spice import (CORNERS, SimulationError, bench_corner, level, measures, print_figures,  # noqa: E402
                           progress, read_wrdata, run_deck)
from datring.tables import F_REF, INDEX_STRIDE, RATIOS  # noqa: E402

T_REF = 1 / F_REF
NDIV_CODES = {12: 0, 14: 1, 16: 2}
WINDOW_EDGE = ring_fit.WINDOW_EDGE

# integration band of the specification's jitter row
F_LOW = 1e4
F_HIGH = 1e8

# ISF run. Kicks of KICK_CHARGE, KICK_WIDTH wide with 1 ps edges, go into p0 every
# KICK_SPACING periods. Its fraction, one less the golden one, spreads the kick phases over
# the cycle even when the ring runs a little off its target. Edges SETTLE periods after a
# kick are taken as settled, and the run ends TAIL periods after the last kick. At tt and
# N = 16, kicks 0.618 periods apart with SETTLE 0.3 moved single kicks by up to 18% of the
# ISF's peak against kicks 1.618 periods apart, since the ring had not settled, while kicks
# 1.118 periods apart agreed within 2% of the peak where the phases matched within 0.005 of a
# cycle. A 4 ps maximum step moved the rms by 2% and saved no time, since the ring's edges
# set the step.
KICKS = 20
KICK_CHARGE = 1e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 1 + (3 - math.sqrt(5)) / 2
# The ISF run keeps its own 0.6 ns start, which the ring fits left for 0.3 ns, so that its kicks
# land where they did. The kicks sample the ISF's narrow peak, and a small change of the waves
# (the tap loads left out) moved the ring's share by 16% at tt, N = 16.
ISF_START = 0.6e-9
PREROLL_PERIODS = 3
SETTLE = 0.4
TAIL = 1.0
ISF_STEP = 2e-12
# At ss_hot a kick on p0's slow falling edge at N = 12 pushed it back over the level for
# 0.03 periods, so crossing pairs closer than GLITCH periods are dropped.
GLITCH = 0.2
RING_NODES = 8

# frozen ring stage: points of one cycle, from a p0 rising edge
CYCLE_POINTS = 8

# .noise sweeps, on the default solver since KLU breaks .noise
NOISE_SWEEP = "dec 10 1k 1g"
VCTRL_SWEEP = "dec 10 1k 1g"

# Offset of the free-running ring's phase noise and figure of merit
FOM_OFFSET = 1e6

# Reference floor that the jitter budget assumes, at the PFD input
REFERENCE_FLOOR_DBC = -150.0

# Edges of the divider, the PFD and the phase buffers. Each node an edge passes is frozen at
# its switching point with every other node of its cell held. The sweep runs far past the
# node's pole so that the noise folded by the edges' sampling is complete.
EDGE_SWEEP = "dec 5 1k 10t"
EDGE_WINDOW = 100e-12
EDGE_HELD = 5e-3
PFD_EDGE = 2e-9
PFD_STOP = 3e-9

SOURCES = ("ring", "vi_stage and bias", "pump with bias and cp_buffer", "loop filter resistor", "reference",
           "divider", "pfd", "phase buffer")


# operating point

def ndiv_lines(ratio, vdd):
    code = NDIV_CODES[ratio]
    return ring_fit.control("ndiv0", "ndiv0", ring_fit.level_value(code & 1, vdd)) + \
        ring_fit.control("ndiv1", "ndiv1", ring_fit.level_value((code >> 1) & 1, vdd))


def operating_points(corner, run_dir):
    """Band, trim, lock voltage and Kvco that the controller picks at each ratio.

    The fit is the first part of the settle bench's (ring_fit.band_fit): bands 0, 8 and 15 at
    preset give the band curve, band 8 at both window edges the tuning curve. At each ratio
    the count rule gives the reachable bands, and the one whose lock point lies nearer the
    window's edge is taken, with the trim from the controller's table. Kvco comes from the
    tuning curve's slope at the lock point.
    """
    fit = ring_fit.band_fit(corner, run_dir)
    low, high = fit["low"], fit["high"]
    slope = np.polyder(fit["tuning"][0])
    points = {}
    for ratio in RATIOS:
        target = ratio * F_REF
        try:
            _, estimates, band = ring_fit.controller_pick(fit, ratio)
        except ValueError as error:
            raise SimulationError(f"band choice at N = {ratio}: {error}") from error
        vlock = estimates[band]
        if not low <= vlock <= high:
            raise SimulationError(f"N = {ratio}: band {band} locks at {vlock:.3f} V, outside the window")
        points[ratio] = {"band": band, "trim": fit["trims"][NDIV_CODES[ratio] * INDEX_STRIDE + band], "vctrl": vlock,
                         "kvco": target * float(np.polyval(slope, vlock)), "target": target}
        progress(f"noise: N = {ratio} on band {band}, trim {points[ratio]['trim']}, lock near {1e3 * vlock:.1f} mV")
    return fit["preset"], points


# ISF

def kick_times(start, period, count, spacing=KICK_SPACING):
    return start + period * spacing * np.arange(count)


def kick_source(times, charges, width=KICK_WIDTH, edge=1e-12):
    """PWL current into p0, one trapezoid of the given charge at each time."""
    points = [(0.0, 0.0)]
    for at, charge in zip(times, charges):
        level = charge / (width - edge)
        points += [(at - edge, 0.0), (at, level), (at + width - 2 * edge, level), (at + width - edge, 0.0)]
    return "ikick 0 p0 " + ring_fit.pwl(points)


def isf_run(corner, run_dir, ratio, point, charge=KICK_CHARGE, name=None):
    """The loaded ring on the mode's band at its lock voltage, kicked into p0.

    Returns the kick phases and sensitivities (rad/C), the ring's frequency, the divider
    delay, the stage's node voltages at CYCLE_POINTS points of a cycle before the first
    kick, the waves of every node of the divider and phase buffer 0 for their edges, and
    the power of the ring with its vi_stage over the whole periods before the first kick.
    """
    vdd = corner.vdd
    period = 1 / point["target"]
    first = ISF_START + PREROLL_PERIODS * period
    times = kick_times(first, period, KICKS)
    charges = [charge] * KICKS
    stop = times[-1] + TAIL * period
    nodes = [f"p{k}" for k in range(8)]
    cells = {name: cell_nodes(corner, run_dir, name) for name in ("divider", "phase_buffer")}
    extra = sorted(set(cells["divider"][1]) | set(cells["phase_buffer"][1]))
    saved = " ".join([f"v({node})" for node in nodes + ["fb", "xvco.vbn", "xvco.vbp"]] + ["i(vring)"] +
                     [f"v({node})" for node in extra])
    # ring and vi_stage on their own supply, for their power
    body = ring_fit.supply(vdd) + [f"vring vring 0 {vdd:g}"]
    body += ring_fit.control("pd", "pd", 0) + ring_fit.band_lines(point["band"], vdd)
    body += ndiv_lines(ratio, vdd)
    body += [f"vvctrl vctrl_drive 0 dc {point['vctrl']:.6g}", "rvctrl vctrl_drive vctrl 1k",
             f"vdiv vdiv 0 pwl(0 0 200p {vdd:g})"]
    body += ring_fit.control("preset", "preset", 0)
    body += ring_fit.clock_path(ring_supply="vring") + [ring_fit.ring_kick("", vdd), kick_source(times, charges)]
    name = name or f"isf_{ratio}"
    controls = [f"tran {ISF_STEP:.3g} {stop:.6g} 0 {ISF_STEP:.3g}", f"wrdata {name}.txt {saved}"]
    text = ring_fit.deck(f"ring ISF at N = {ratio}", corner, run_dir, body, controls,
                     levels=ring_fit.levels_present(ring_fit.LEVELS[:-1]))
    run_deck(text, run_dir, name, tolerate=ring_fit.TOLERATED)
    time, values = ring_fit.distinct_times(*read_wrdata(Path(run_dir) / f"{name}.txt", 12 + len(extra)))
    waves = {node: values[:, 12 + k] for k, node in enumerate(extra)}

    half = vdd / 2
    series = {}
    for k, node in enumerate(nodes):
        crossings = [measure.crossings(time, values[:, k], half, edge) for edge in ("rise", "fall")]
        rises, falls = noise.drop_glitches(*crossings, GLITCH * period)
        series[f"{node}_rise"] = rises[rises > ISF_START]
        series[f"{node}_fall"] = falls[falls > ISF_START]
    try:
        edge_time, cycles, measured = noise.edge_cycles(series, "p0_rise", first - 2 * KICK_WIDTH)
        shift, theta = noise.kick_shifts(edge_time, cycles, times, measured, SETTLE)
    except ValueError as error:
        raise SimulationError(f"ISF at N = {ratio}: {error}") from error
    sensitivity = shift / np.array(charges)

    # stage 0 (in p7 p3, out p0 p4) at points of the last cycle before the first kick
    rises = series["p0_rise"]
    start = rises[rises < first - period][-1]
    at = start + np.arange(CYCLE_POINTS) * measured / CYCLE_POINTS
    frozen = {node: np.interp(at, time, values[:, k]) for k, node in enumerate(nodes) if node in ("p7", "p3", "p0", "p4")}
    frozen["vbn"] = np.interp(at, time, values[:, 9])
    frozen["vbp"] = np.interp(at, time, values[:, 10])

    # ngspice's source current is negative while the source delivers
    whole = rises[(rises > ISF_START) & (rises < first)]
    if whole.size < 2:
        raise SimulationError(f"ISF at N = {ratio}: no whole period of p0 before the first kick")
    try:
        power = noise.mean_power(time, -values[:, 11], vdd, whole[0], whole[-1])
    except ValueError as error:
        raise SimulationError(f"ISF at N = {ratio}: ring power: {error}") from error

    fb = measure.crossings(time, values[:, 8], half)
    fb = fb[fb > ring_fit.DIVIDER_START]
    if fb.size == 0:
        raise SimulationError(f"ISF at N = {ratio}: the divider gave no fb edge")
    return {"theta": theta, "sensitivity": sensitivity, "frequency": 1 / measured,
            "fb_delay": ring_fit.divider_delay(rises, fb), "frozen": frozen, "ring_power": power,
            "frozen_theta": 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS,
            "time": time, "waves": waves, "fb_edges": fb, "cells": cells, "first_kick": first}


# device noise

def noise_lines(output, source, sweep, name):
    """One .noise run written to name.txt: output spectrum, or the input-referred one."""
    vector = "inoise_spectrum" if output == "input" else "onoise_spectrum"
    target = "v(sense)"
    return [f"noise {target} {source} {sweep}", "setplot previous", f"wrdata {name}.txt {vector}", "destroy all"]


def stage_noise(corner, run_dir, ratio, point, frozen):
    """Short-circuit current noise into p0 from stage 0, frozen at each point of the cycle.

    Inputs, outputs and the starving gates are held at the ISF run's voltages by noiseless
    sources, so only the stage's own devices are noisy. Returns frequencies and the current
    density (A/√Hz) at each point.
    """
    vdd = corner.vdd
    body = ring_fit.supply(vdd) + ring_fit.band_lines(point["band"], vdd)
    held = (("inp", "p7"), ("inn", "p3"), ("outp", "p0"), ("outn", "p4"), ("vbn", "vbn"), ("vbp", "vbp"))
    body += [f"vhold_{pin} {pin} 0 dc {frozen[node][0]:.6g} ac {int(pin == 'inp')}" for pin, node in held]
    body += ["xs vdd 0 inp inn outp outn vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage",
             "hsense sense 0 vhold_outp 1"]
    controls = []
    for k in range(CYCLE_POINTS):
        controls += [f"alter vhold_{pin} dc={frozen[node][k]:.6g}" for pin, node in held]
        controls += noise_lines("output", "vhold_inp", NOISE_SWEEP, f"stage_{ratio}_{k}")
    text = ring_fit.deck(f"ring stage noise at N = {ratio}", corner, run_dir, body, controls, cells=["ring_stage"])
    run_deck(text, run_dir, f"stage_{ratio}")
    spectra = [noise.read_noise(Path(run_dir) / f"stage_{ratio}_{k}.txt") for k in range(CYCLE_POINTS)]
    return spectra[0][0], np.array([density for _, density in spectra])


def vi_noise(corner, run_dir, points):
    """vi_stage and bias noise as a voltage at vctrl, by ratio.

    The output is vbn - vbp, since the starving nmos and pmos carry one current in similar
    inversion and a rise of vctrl raises vbn and lowers vbp. ngspice refers it to vctrl.
    """
    vdd = corner.vdd
    body = ring_fit.supply(vdd) + ring_fit.control("pd", "pd", 0)
    body += [f"vvctrl vctrl 0 dc {points[RATIOS[0]]['vctrl']:.6g} ac 1",
             "xbias vdd 0 pd iref nbias pbias cgm_bias",
             "vpreset preset 0 0",
             "xvi vdd 0 pd vctrl iref preset vbn vbp vi_stage",
             "esense sense 0 vbn vbp 1"]
    controls = []
    for ratio in RATIOS:
        controls += [f"alter vvctrl dc={points[ratio]['vctrl']:.6g}"]
        controls += noise_lines("input", "vvctrl", VCTRL_SWEEP, f"vi_{ratio}")
    text = ring_fit.deck("vi_stage noise", corner, run_dir, body, controls, cells=["cgm_bias", "vi_stage"])
    run_deck(text, run_dir, "vi", tolerate=ring_fit.TOLERATED)
    return {ratio: noise.read_noise(Path(run_dir) / f"vi_{ratio}.txt") for ratio in RATIOS}


def pump_noise(corner, run_dir, points):
    """Current noise into vctrl of the pump with up and dn both on, with bias and cp_buffer, by ratio."""
    vdd = corner.vdd
    body = ring_fit.supply(vdd) + ring_fit.control("pd", "pd", 0) + ring_fit.control("cpen", "cp_en", f"{vdd:g}")
    body += ring_fit.control("preset", "preset", 0) + ring_fit.trim_lines(points[RATIOS[0]]["trim"], vdd)
    body += ring_fit.control("up", "up", f"{vdd:g}") + ring_fit.control("upb", "upb", 0)
    body += ring_fit.control("dn", "dn", f"{vdd:g}") + ring_fit.control("dnb", "dnb", 0)
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             f"vprobe vctrl 0 dc {points[RATIOS[0]]['vctrl']:.6g} ac 1",
             "hsense sense 0 vprobe 1"]
    controls = []
    for ratio in RATIOS:
        code = points[ratio]["trim"]
        controls += [f"alter vt{k} dc={ring_fit.level_value((code >> k) & 1, vdd)}" for k in range(5)]
        controls += [f"alter vprobe dc={points[ratio]['vctrl']:.6g}"]
        controls += noise_lines("output", "vprobe", NOISE_SWEEP, f"pump_{ratio}")
    text = ring_fit.deck("pump noise", corner, run_dir, body, controls)
    run_deck(text, run_dir, "pump_noise", tolerate=ring_fit.TOLERATED)
    return {ratio: noise.read_noise(Path(run_dir) / f"pump_{ratio}.txt") for ratio in RATIOS}


def filter_noise(corner, run_dir, vctrl):
    """Open-circuit noise voltage at vctrl of the loop filter, held at DC through a noiseless 1 GΩ."""
    body = [f"vhold hold 0 dc {vctrl:.6g} ac 1", "rhold hold vctrl 1g noisy=0", "xlf vctrl 0 loop_filter",
            "esense sense 0 vctrl 0 1"]
    text = ring_fit.deck("loop filter noise", corner, run_dir, body,
                     noise_lines("output", "vhold", VCTRL_SWEEP, "filter"), cells=["loop_filter"])
    run_deck(text, run_dir, "filter_noise")
    return noise.read_noise(Path(run_dir) / "filter.txt")


# edges of the divider, the PFD and the phase buffers

# Each cell as the clock path and the PFD run place it: instance line, supply and the loads
# it keeps when frozen
EDGE_CELLS = {
    "divider": ("xdiv vdiv 0 tap0 ndiv0 ndiv1 fb slip divider", "vdiv",
                ["cfb fb 0 {1f*cap_scale}", "cslip slip 0 {1f*cap_scale}"]),
    "phase_buffer": ("xph0 vdd 0 pd p0 ph0 phase_buffer", "vdd", ["xlane0 ph0 0 lane_load"]),
    "pfd": ("xpfd vdd 0 cp_en ref fb up upb dn dnb pfd", "vdd",
            ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer"]),
}
EDGE_LEVELS = {"divider": ["divider"], "phase_buffer": [], "pfd": []}
# the loads' control nodes, driven by their own sources and not held
EDGE_SHARED = {"divider": set(), "phase_buffer": set(), "pfd": {"pd", "preset", "vctrl", "t0", "t1", "t2", "t3", "t4"}}


def cell_nodes(corner, run_dir, name):
    """Flattened elements of one edge cell as placed, and its nodes other than the rails."""
    line, supply, _ = EDGE_CELLS[name]
    text = ""
    includes = corner.netlist_lines(ring_fit.CELLS, run_dir) + [f".include {level(item)}" for item in EDGE_LEVELS[name]]
    for include in includes:
        text += Path(include.split(None, 1)[1]).read_text() + "\n"
    words = line.split()
    try:
        elements = noise.flatten(noise.parse_subckts(text), words[-1], words[0], words[1:-1])
    except ValueError as error:
        raise SimulationError(f"{name} netlist: {error}") from error
    rails = {"0", supply}
    nodes = sorted({node for _, _, pins in elements for node in pins} - rails)
    return elements, nodes, rails


def edge_paths(elements, rails, time, waves, edges, stops, vdd):
    """Nodes and switching times of each traced edge, from its output edge back to the cell's input.

    `edges` lists (output node, crossing time). A node switches where it crosses vdd/2.
    """
    crossings = {}
    for node, wave in waves.items():
        found = []
        for direction in ("rise", "fall"):
            try:
                found.append(measure.crossings(time, wave, vdd / 2, direction))
            except ValueError:
                pass
        crossings[node] = np.sort(np.concatenate(found)) if found else np.array([])
    inputs = {node: noise.stage_inputs(elements, node, rails) for node in waves}
    try:
        return [noise.trace_edge(crossings, inputs, output, at, stops, EDGE_WINDOW) for output, at in edges]
    except ValueError as error:
        raise SimulationError(f"edge trace: {error}") from error


def frozen_edge_noise(corner, run_dir, name, tag, time, waves, path_nodes, vdd, extra_body=()):
    """Noise voltage of each node of an edge path at its switching point, the cell's other nodes held.

    One copy of the cell with its loads, every node held through 1 mΩ by a noiseless source.
    For each path node the sources take the run's voltages at that node's switching time,
    and an operating point gives the current the node's own source takes, which is the
    current that charges the node in the run. Its resistor then opens to 1 TΩ and a
    noiseless current source feeds that current instead, so the node sits at its switching
    voltage on its own impedance, and .noise gives its noise voltage. Returns (f, density)
    for each of path_nodes, in order. `tag` names the deck and its files.
    """
    line, supply, loads = EDGE_CELLS[name]
    shared = {"0", "vdd", supply} | EDGE_SHARED[name]
    held = [node for node in waves if node not in shared]
    index = {node: j for j, node in enumerate(held)}
    body = ring_fit.supply(vdd) + ([f"v{supply} {supply} 0 {vdd:g}"] if supply != "vdd" else [])
    body += list(extra_body) + [line] + loads
    for j, node in enumerate(held):
        body += [f"vh{j} h{j} 0 dc 0" + (" ac 1" if j == 0 else ""), f"rh{j} h{j} {node} 1m noisy=0",
                 f"if{j} {node} 0 dc 0"]
    controls = []
    for k, (node, at) in enumerate(path_nodes):
        if node not in index:
            raise SimulationError(f"{name}: {node} is not a node of the cell")
        j = index[node]
        controls += [f"alter vh{m} dc={float(np.interp(at, time, waves[other])):.6g}" for m, other in enumerate(held)]
        controls += ["op", f"let charge_{k} = i(vh{j})", f"print charge_{k}",
                     f"alter rh{j} = 1e12", f"alter if{j} dc = $&charge_{k}", "op",
                     f"let node_{k} = v({node})", f"print node_{k}",
                     f"noise v({node}) vh0 {EDGE_SWEEP}", "setplot previous",
                     f"wrdata {tag}_{k}.txt onoise_spectrum", "destroy all",
                     f"alter rh{j} = 1m", f"alter if{j} dc = 0"]
    text = ring_fit.deck(f"{name} edge noise", corner, run_dir, body, controls,
                     levels=EDGE_LEVELS[name] + ["lane_load"])
    found = measures(run_deck(text, run_dir, tag, tolerate=ring_fit.TOLERATED))
    spectra = []
    for k, (node, at) in enumerate(path_nodes):
        target = float(np.interp(at, time, waves[node]))
        settled = found.get(f"node_{k}")
        if settled is None or abs(settled - target) > EDGE_HELD:
            raise SimulationError(f"{name}: {node} sat at {settled} V, not at its switching {target:.4f} V")
        try:
            spectra.append(noise.read_noise(Path(run_dir) / f"{tag}_{k}.txt"))
        except ValueError as error:
            raise SimulationError(str(error)) from error
    return spectra


def control_lines(vdd, preset):
    """The PFD's loads' controls: pump enabled, preset off, nominal trim, vctrl held."""
    return (ring_fit.control("pd", "pd", 0) + ring_fit.control("preset", "preset", 0) +
            ring_fit.trim_lines(TRIM_NOMINAL, vdd) + [f"vprobe vctrl 0 {preset:.6g}"])


def pfd_run(corner, run_dir, preset):
    """The PFD driving the pump, bias and buffer, ref and fb rising together at PFD_EDGE.

    Both come through 100 Ω with 20 ps edges, as in the model bench's PFD run. Returns the
    time, the waves of every PFD node and the cell's elements and rails.
    """
    vdd = corner.vdd
    elements, nodes, rails = cell_nodes(corner, run_dir, "pfd")
    clock = ring_fit.clock_pwl([PFD_EDGE], vdd)
    body = ring_fit.supply(vdd) + control_lines(vdd, preset) + ring_fit.control("cpen", "cp_en", f"{vdd:g}")
    body += [f"vref ref_drive 0 {clock}", "rref ref_drive ref {100*res_scale}",
             f"vfb fb_drive 0 {clock}", "rfb fb_drive fb {100*res_scale}"]
    body += [EDGE_CELLS["pfd"][0]] + EDGE_CELLS["pfd"][2]
    controls = [f"tran 1p {PFD_STOP:g} 0 2p uic", "wrdata pfd_edges.txt " + " ".join(f"v({node})" for node in nodes)]
    text = ring_fit.deck("pfd edges", corner, run_dir, body, controls)
    run_deck(text, run_dir, "pfd_edges", tolerate=ring_fit.TOLERATED)
    time, values = ring_fit.distinct_times(*read_wrdata(Path(run_dir) / "pfd_edges.txt", len(nodes)))
    return time, {node: values[:, k] for k, node in enumerate(nodes)}, elements, rails


def first_edge(time, wave, level, direction, after):
    try:
        found = measure.crossings(time, wave, level, direction)
    except ValueError:
        found = np.array([])
    found = found[found > after]
    if found.size == 0:
        raise SimulationError(f"no {direction} after {after:g} s")
    return float(found[0])


def path_density(name, paths, spectra, time, waves, grid, f_sample):
    """Timing error density (s²/Hz) on the grid, summed over the nodes of the paths."""
    total = np.zeros(grid.size)
    for (node, at), (f, density) in zip(paths, spectra):
        try:
            total += noise.timing_density(grid, f, density, noise.slew_at(time, waves[node], at), f_sample)
        except ValueError as error:
            raise SimulationError(f"{name}, node {node}: {error}") from error
    return total


def pfd_paths(up_rise, dn_rise, up_fall, dn_fall):
    """The (node, time) switchings that set the pump's charge: both rising paths whole, and each
    falling path without the switchings it shares with the other, which move both falls alike."""
    shared = set(up_fall) & set(dn_fall)
    return (list(up_rise) + list(dn_rise) + [item for item in up_fall if item not in shared] +
            [item for item in dn_fall if item not in shared])


def pfd_noise(corner, run_dir, preset, grid):
    """Timing error density of the PFD at the reference, up and dn from their edges to the pump.

    The rising edges of up (from ref) and dn (from fb) count whole. The falling edges come
    from the common reset, whose nodes move both falls alike and so leave the pump's charge
    unchanged, so only the nodes on one fall's path and not on the other's count.
    """
    vdd = corner.vdd
    time, waves, elements, rails = pfd_run(corner, run_dir, preset)
    start = PFD_EDGE - EDGE_WINDOW
    edges = [(node, first_edge(time, waves[node], vdd / 2, direction, start))
             for direction in ("rise", "fall") for node in ("up", "dn")]
    up_rise, dn_rise, up_fall, dn_fall = edge_paths(elements, rails, time, waves, edges, {"ref", "fb"}, vdd)
    paths = pfd_paths(up_rise, dn_rise, up_fall, dn_fall)
    progress(f"noise: PFD edge paths through {len(paths)} nodes")
    spectra = frozen_edge_noise(corner, run_dir, "pfd", "pfd_edge", time, waves, paths, vdd, control_lines(vdd, preset))
    return path_density("pfd", paths, spectra, time, waves, grid, F_REF), len(paths)


def divider_noise(corner, run_dir, ratio, isf, grid):
    """Timing error density of the divider's fb rising edge, from tap0, at the reference."""
    elements, nodes, rails = isf["cells"]["divider"]
    waves = {node: isf["waves"][node] for node in nodes}
    at = float(isf["fb_edges"][0])
    (path,) = edge_paths(elements, rails, isf["time"], waves, [("fb", at)], {"tap0"}, corner.vdd)
    spectra = frozen_edge_noise(corner, run_dir, "divider", f"divider_edge_{ratio}", isf["time"], waves, path,
                                corner.vdd)
    return path_density(f"divider at N = {ratio}", path, spectra, isf["time"], waves, grid, F_REF), len(path)


def buffer_noise(corner, run_dir, ratio, isf, grid, before):
    """Timing error density of phase buffer 0's output, on its worse edge, at the ring's frequency.

    The edges are the last rise and fall of ph0 before `before`, the first kick.
    """
    elements, nodes, rails = isf["cells"]["phase_buffer"]
    time = isf["time"]
    waves = {node: isf["waves"][node] for node in nodes}
    edges = []
    for direction in ("rise", "fall"):
        found = measure.crossings(time, waves["ph0"], corner.vdd / 2, direction)
        found = found[found < before]
        if found.size == 0:
            raise SimulationError(f"ISF at N = {ratio}: ph0 has no {direction} before the first kick")
        edges.append(("ph0", float(found[-1])))
    paths = edge_paths(elements, rails, time, waves, edges, {"p0"}, corner.vdd)
    spectra = frozen_edge_noise(corner, run_dir, "phase_buffer", f"buffer_edge_{ratio}", time, waves,
                                [item for path in paths for item in path], corner.vdd)
    rise, fall = paths
    densities = [path_density(f"phase buffer at N = {ratio}", rise, spectra[:len(rise)], time, waves, grid,
                              isf["frequency"]),
                 path_density(f"phase buffer at N = {ratio}", fall, spectra[len(rise):], time, waves, grid,
                              isf["frequency"])]
    return max(densities, key=lambda density: float(np.trapezoid(density, grid)))


def on_grid(f, spectrum, grid):
    """A density sampled at f, on the offset grid, interpolated in log-log."""
    if grid[0] < f[0] or grid[-1] > f[-1]:
        raise SimulationError("a noise sweep does not cover the integration band")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(spectrum, 1e-40))))


# budget

def budget(ratio, point, isf, stage, vi, pump, filter_spectrum, blocks, grid, edges):
    """Output phase noise by source (rad²/Hz on grid) and the loop's figures at one ratio.

    `edges` holds the timing error densities (s²/Hz on grid) of the divider and the PFD at
    the reference and of the phase buffer at the output.
    """
    delay = T_REF / 2 + blocks["fb_delay"] + blocks["pfd_delay"]
    icp = pump_average(blocks, point["trim"])
    kvco = point["kvco"]
    loop_args = (icp, kvco, ratio, delay, blocks["filter"])
    fc, margin = model.loop_figures(*loop_args)

    # ring through its ISF at the frozen points
    f_stage, densities = stage
    grid_isf, sensitivity = noise.isf_grid(isf["theta"], isf["sensitivity"])
    at_points = np.interp(isf["frozen_theta"], grid_isf, sensitivity, period=2 * math.pi)
    white, flicker = [], []
    for density in densities:
        floor, excess = noise.white_and_flicker(f_stage, density)
        white.append(floor)
        flicker.append(on_grid(f_stage, np.sqrt(excess), grid) ** 2)
    free = noise.ring_phase_noise(grid, at_points, np.array(white), np.array(flicker), RING_NODES)

    # pump on for the reset pulse of each reference cycle: white noise scales with the duty
    # cycle and flicker, slow against the reference, with its square
    duty = blocks["pfd_width"] / T_REF
    floor, excess = noise.white_and_flicker(*pump)
    pump_power = duty * floor + duty ** 2 * on_grid(pump[0], np.sqrt(excess), grid) ** 2
    impedance = np.abs(blocks["filter"].impedance(2j * math.pi * grid)) ** 2

    to_vctrl = noise.vctrl_transfer(grid, *loop_args)
    reference = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    spectra = {
        "ring": free * noise.ring_transfer(grid, *loop_args),
        "vi_stage and bias": on_grid(*vi, grid) ** 2 * to_vctrl,
        "pump with bias and cp_buffer": pump_power * impedance * to_vctrl,
        "loop filter resistor": on_grid(*filter_spectrum, grid) ** 2 * to_vctrl,
        "reference": reference * noise.input_transfer(grid, *loop_args),
        "divider": (2 * math.pi * F_REF) ** 2 * edges["divider"] * noise.input_transfer(grid, *loop_args),
        "pfd": (2 * math.pi * F_REF) ** 2 * edges["pfd"] * noise.input_transfer(grid, *loop_args),
        "phase buffer": (2 * math.pi * isf["frequency"]) ** 2 * edges["phase buffer"],
    }
    return spectra, free, {"bandwidth_mhz": 1e-6 * fc, "phase_margin_deg": margin, "icp_ua": 1e6 * icp}


def worst(totals):
    """Ratio and value of the largest jitter, the first ratio on a tie."""
    if not totals:
        raise ValueError("no jitter to compare")
    ratio = max(totals, key=lambda key: totals[key])
    return ratio, totals[ratio]


def write_tables(run_dir, grid, results):
    with open(run_dir / "noise_sources.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["ratio", "source", "jitter_ps", "share_pct"])
        for ratio, result in results.items():
            share = noise.shares(result["jitter"])
            writer.writerows([ratio, name, f"{1e12 * result['jitter'][name]:.4f}", f"{share[name]:.2f}"]
                             for name in SOURCES)
            writer.writerow([ratio, "total", f"{1e12 * result['total']:.4f}", "100.00"])
    with open(run_dir / "noise_budget.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["ratio", "line", "jitter_ps", "budget_ps", "over_ps"])
        for ratio, result in results.items():
            writer.writerows([ratio, line, f"{1e12 * value:.4f}", f"{1e12 * limit:.2f}", f"{1e12 * excess:.4f}"]
                             for line, value, limit, excess in noise.budget_rows(result["jitter"]))
    for ratio, result in results.items():
        names = ["free-running ring"] + list(SOURCES)
        columns = [result["free"]] + [result["spectra"][name] for name in SOURCES]
        with open(run_dir / f"phase_noise_{ratio}.csv", "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["offset_hz"] + [f"{name} dBc/Hz" for name in names])
            for k, f in enumerate(grid):
                writer.writerow([f"{f:.6g}"] + [f"{10 * math.log10(max(column[k] / 2, 1e-30)):.3f}"
                                                for column in columns])


def run(corner, run_dir):
    run_dir = Path(run_dir)
    preset, points = operating_points(corner, run_dir)
    blocks = pump_currents(corner, run_dir, preset)
    blocks["pfd_delay"], blocks["pfd_width"] = pfd_timing(corner, run_dir, preset)
    blocks["filter"] = filter_values(corner, run_dir)

    progress("noise: ISF runs of the loaded ring, one a mode")
    isf = {ratio: isf_run(corner, run_dir, ratio, points[ratio]) for ratio in RATIOS}
    blocks["fb_delay"] = isf[16]["fb_delay"]
    progress("noise: .noise of the ring stage, vi_stage, pump and filter")
    stages = {ratio: stage_noise(corner, run_dir, ratio, points[ratio], isf[ratio]["frozen"]) for ratio in RATIOS}
    vi = vi_noise(corner, run_dir, points)
    pump = pump_noise(corner, run_dir, points)
    filter_spectrum = filter_noise(corner, run_dir, preset)

    grid = noise.log_grid(F_LOW, F_HIGH)
    progress("noise: .noise of the divider, the PFD and phase buffer 0 at the switching points of their edges")
    pfd_density, pfd_nodes = pfd_noise(corner, run_dir, preset, grid)
    edges, edge_counts = {}, {}
    for ratio in RATIOS:
        divider_density, divider_nodes = divider_noise(corner, run_dir, ratio, isf[ratio], grid)
        buffer_density = buffer_noise(corner, run_dir, ratio, isf[ratio], grid, isf[ratio]["first_kick"])
        edges[ratio] = {"divider": divider_density, "pfd": pfd_density, "phase buffer": buffer_density}
        edge_counts[ratio] = divider_nodes
    results, figures = {}, {}
    for ratio in RATIOS:
        spectra, free, loop_figures = budget(ratio, points[ratio], isf[ratio], stages[ratio], vi[ratio],
                                             pump[ratio], filter_spectrum, blocks, grid, edges[ratio])
        f_out = isf[ratio]["frequency"]
        jitter = {name: noise.rms_jitter(grid, spectra[name], f_out) for name in SOURCES}
        total = math.sqrt(sum(value ** 2 for value in jitter.values()))
        budget_rows = noise.budget_rows(jitter)
        results[ratio] = {"spectra": spectra, "free": free, "jitter": jitter, "total": total}
        progress(f"noise: N = {ratio} against the jitter budget")
        for line, value, limit, excess in budget_rows:
            verdict = f"over by {1e12 * excess:.2f} ps" if excess > 0 else "within"
            progress(f"  {line:38s} {1e12 * value:6.2f} ps  budget {1e12 * limit:4.1f} ps  {verdict}")
        rms, dc = noise.rms_and_dc(noise.isf_grid(isf[ratio]["theta"], isf[ratio]["sensitivity"])[1])
        free_dbc = noise.phase_noise_dbc(grid, free, FOM_OFFSET)
        fom = noise.figure_of_merit(free_dbc, f_out, FOM_OFFSET, isf[ratio]["ring_power"])
        figures.update({f"n{ratio}_rj_ps": 1e12 * total,
                        f"n{ratio}_ring_ps": 1e12 * jitter["ring"],
                        f"n{ratio}_vi_ps": 1e12 * jitter["vi_stage and bias"],
                        f"n{ratio}_pump_ps": 1e12 * jitter["pump with bias and cp_buffer"],
                        f"n{ratio}_filter_ps": 1e12 * jitter["loop filter resistor"],
                        f"n{ratio}_reference_ps": 1e12 * jitter["reference"],
                        f"n{ratio}_divider_ps": 1e12 * jitter["divider"],
                        f"n{ratio}_pfd_ps": 1e12 * jitter["pfd"],
                        f"n{ratio}_buffer_ps": 1e12 * jitter["phase buffer"],
                        f"n{ratio}_divider_pfd_buffer_ps": 1e12 * {line: value for line, value, _, _ in budget_rows}[
                            "divider, PFD and phase buffers"],
                        f"n{ratio}_divider_path_nodes": edge_counts[ratio],
                        f"n{ratio}_band": points[ratio]["band"], f"n{ratio}_trim": points[ratio]["trim"],
                        f"n{ratio}_vctrl_mv": 1e3 * points[ratio]["vctrl"],
                        f"n{ratio}_kvco_ghz_per_v": 1e-9 * points[ratio]["kvco"],
                        f"n{ratio}_f_isf_ghz": 1e-9 * f_out,
                        f"n{ratio}_isf_rms_rad_per_fc": 1e-15 * rms,
                        f"n{ratio}_isf_dc_rad_per_fc": 1e-15 * dc,
                        f"n{ratio}_ring_free_1mhz_dbc": free_dbc,
                        f"n{ratio}_ring_power_mw": 1e3 * isf[ratio]["ring_power"],
                        f"n{ratio}_ring_fom_db": fom,
                        **{f"n{ratio}_{name}": value for name, value in loop_figures.items()}})
    write_tables(run_dir, grid, results)
    ratio, total = worst({ratio: result["total"] for ratio, result in results.items()})
    return {"rj_ps": 1e12 * total, "worst_ratio": ratio, "pfd_path_nodes": pfd_nodes,
            "divider_delay_ps": 1e12 * blocks["fb_delay"],
            "pfd_reset_ps": 1e12 * blocks["pfd_width"], **figures}


def linearity(corner, run_dir):
    """The N = 16 ISF at the kick charge and at half of it, kicked at the same times.

    Each half-charge kick is compared with the full-charge ISF interpolated at its own
    measured phase, since the earlier kicks leave the two runs a few hundredths of a radian
    apart. This is a check run by hand, outside signoff.
    """
    run_dir = Path(run_dir)
    _, points = operating_points(corner, run_dir)
    full = isf_run(corner, run_dir, 16, points[16])
    half = isf_run(corner, run_dir, 16, points[16], KICK_CHARGE / 2, "isf_16_half")
    grid, curve = noise.isf_grid(full["theta"], full["sensitivity"])
    expected = np.interp(half["theta"], grid, curve, period=2 * math.pi)
    peak = float(np.max(np.abs(full["sensitivity"])))
    rms_full = noise.rms_and_dc(curve)[0]
    rms_half = noise.rms_and_dc(noise.isf_grid(half["theta"], half["sensitivity"])[1])[0]
    return {"isf_rms_change_pct": 100 * (rms_half / rms_full - 1),
            "isf_largest_change_pct": 100 * float(np.max(np.abs(half["sensitivity"] - expected))) / peak,
            "largest_phase_shift_rad": peak * KICK_CHARGE}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--run-dir")
    parser.add_argument("--linearity", action="store_true", help="only the half-charge check of the ISF")
    args = parser.parse_args()
    corner, run_dir = bench_corner(args.corner, "noise", args.run_dir)
    if args.linearity:
        return print_figures("noise linearity", corner, lambda: linearity(corner, run_dir))
    return print_figures("noise", corner, lambda: run(corner, run_dir))


if __name__ == "__main__":
    sys.exit(main())
