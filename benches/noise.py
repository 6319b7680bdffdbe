#!/usr/bin/env python3
"""Noise bench: random jitter estimated from .noise of each block and the ring's impulse sensitivity."""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import model as model_bench  # noqa: E402
from datring import measure, model, noise  # noqa: E402
from datring.calibration import reachable_bands  # noqa: E402
from datring.spice import (CORNERS, SimulationError, bench_corner, print_figures, progress,  # noqa: E402
                           read_wrdata, run_deck)
from datring.tables import F_REF, INDEX_STRIDE, RATIOS, TableError, read_trim_table  # noqa: E402

T_REF = 1 / F_REF
NDIV_CODES = {12: 0, 14: 1, 16: 2}
WINDOW_EDGE = loop.WINDOW_EDGE

# integration band of the specification's jitter row
F_LOW = 1e4
F_HIGH = 1e8

# ISF run. Kicks of KICK_CHARGE, KICK_WIDTH wide with 1 ps edges, go into p0 every
# KICK_SPACING periods. The spacing's golden fraction spreads the kick phases over the cycle
# even when the ring runs a little off its target. Edges SETTLE periods after a kick are
# taken as settled. At tt the shifts moved by under 3e-4 rad/fC from 0.3 to 1.4 periods.
KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 1 + (math.sqrt(5) - 1) / 2
PREROLL_PERIODS = 3
SETTLE = 0.4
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

# Reference floor that the jitter budget assumes, at the PFD input
REFERENCE_FLOOR_DBC = -150.0

SOURCES = ("ring", "vi_stage and bias", "pump with bias and cp_buffer", "loop filter resistor", "reference")


# operating point

def ndiv_lines(ratio, vdd):
    code = NDIV_CODES[ratio]
    return loop.control("ndiv0", "ndiv0", loop.level_value(code & 1, vdd)) + \
        loop.control("ndiv1", "ndiv1", loop.level_value((code >> 1) & 1, vdd))


def operating_points(corner, run_dir):
    """Band, trim, lock voltage and Kvco that the controller picks at each ratio, on this bench's fit.

    The fit is the settle bench's: bands 0, 8 and 15 at preset give the band curve, band 8
    at both window edges the tuning curve. The count rule gives the reachable bands, and the
    one whose lock point lies nearer the window's edge is taken, with the trim from the
    controller's table. Kvco comes from the tuning curve's slope at the lock point.
    """
    preset = loop.preset_voltage(corner, run_dir)
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    if not low < preset < high:
        raise SimulationError(f"preset vctrl {preset:.3f} V lies outside the control window")
    try:
        trims = read_trim_table()
    except TableError as error:
        raise SimulationError(str(error)) from error
    progress(f"noise: ring fit at {corner.name}, bands {loop.KNOT_BANDS} at preset and band {loop.TUNING_BAND} "
             "at the window edges")
    edge_length = loop.fit_run_length(loop.TABLE_SLOW * loop.slow_guess(loop.TUNING_BAND))
    knots = loop.ring_runs(corner, run_dir, "knots",
                           [(band, preset, loop.fit_run_length(loop.slow_guess(band))) for band in loop.KNOT_BANDS] +
                           [(loop.TUNING_BAND, low, edge_length), (loop.TUNING_BAND, high, edge_length)])
    try:
        curve = loop.band_curve({band: run[0] for band, run in zip(loop.KNOT_BANDS, knots)})
        tuning = loop.tuning_curve([(low, knots[-2][0]), (preset, curve[loop.TUNING_BAND]), (high, knots[-1][0])])
    except ValueError as error:
        raise SimulationError(f"ring fit: {error}") from error
    slope = np.polyder(tuning[0])
    points = {}
    for ratio in RATIOS:
        target = ratio * F_REF
        try:
            reachable = reachable_bands([curve[code] for code in range(16)], ratio, F_REF)
            estimates = {code: loop.lock_estimate(tuning, curve[code], target) for code in reachable}
            band = loop.edge_band(estimates, low, high)
        except ValueError as error:
            raise SimulationError(f"band choice at N = {ratio}: {error}") from error
        vlock = estimates[band]
        if not low <= vlock <= high:
            raise SimulationError(f"N = {ratio}: band {band} locks at {vlock:.3f} V, outside the window")
        points[ratio] = {"band": band, "trim": trims[NDIV_CODES[ratio] * INDEX_STRIDE + band], "vctrl": vlock,
                         "kvco": target * float(np.polyval(slope, vlock)), "target": target}
        progress(f"noise: N = {ratio} on band {band}, trim {points[ratio]['trim']}, lock near {1e3 * vlock:.1f} mV")
    return preset, points


# ISF

def kick_times(start, period, count, spacing=KICK_SPACING):
    return start + period * spacing * np.arange(count)


def kick_source(times, charges, width=KICK_WIDTH, edge=1e-12):
    """PWL current into p0, one trapezoid of the given charge at each time."""
    points = [(0.0, 0.0)]
    for at, charge in zip(times, charges):
        level = charge / (width - edge)
        points += [(at - edge, 0.0), (at, level), (at + width - 2 * edge, level), (at + width - edge, 0.0)]
    return "ikick 0 p0 " + loop.pwl(points)


def isf_run(corner, run_dir, ratio, point, charge=KICK_CHARGE, name=None):
    """The loaded ring on the mode's band at its lock voltage, kicked into p0.

    Returns the kick phases and sensitivities (rad/C), the ring's frequency, the divider
    delay, and the stage's node voltages at CYCLE_POINTS points of a cycle before the first
    kick.
    """
    vdd = corner.vdd
    period = 1 / point["target"]
    first = loop.RING_START + PREROLL_PERIODS * period
    times = kick_times(first, period, KICKS)
    charges = [charge] * KICKS
    stop = times[-1] + (KICK_SPACING + 0.5) * period
    nodes = [f"p{k}" for k in range(8)]
    saved = " ".join(f"v({node})" for node in nodes) + " v(fb) v(xvco.vbn) v(xvco.vbp)"
    body = loop.supply(vdd) + loop.control("pd", "pd", 0) + loop.band_lines(point["band"], vdd)
    body += ndiv_lines(ratio, vdd)
    body += [f"vvctrl vctrl_drive 0 dc {point['vctrl']:.6g}", "rvctrl vctrl_drive vctrl 1k",
             f"vdiv vdiv 0 pwl(0 0 200p {vdd:g})"]
    body += loop.clock_path() + [loop.ring_kick("", vdd), kick_source(times, charges)]
    name = name or f"isf_{ratio}"
    controls = [f"tran {ISF_STEP:.3g} {stop:.6g} 0 {ISF_STEP:.3g}", f"wrdata {name}.txt {saved}"]
    text = loop.deck(f"ring ISF at N = {ratio}", corner, run_dir, body, controls,
                     levels=loop.levels_present(loop.LEVELS[:-1]))
    run_deck(text, run_dir, name, tolerate=loop.TOLERATED)
    time, values = loop.distinct_times(*read_wrdata(Path(run_dir) / f"{name}.txt", 11))

    half = vdd / 2
    series = {}
    for k, node in enumerate(nodes):
        crossings = [measure.crossings(time, values[:, k], half, edge) for edge in ("rise", "fall")]
        rises, falls = noise.drop_glitches(*crossings, GLITCH * period)
        series[f"{node}_rise"] = rises[rises > loop.RING_START]
        series[f"{node}_fall"] = falls[falls > loop.RING_START]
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

    fb = measure.crossings(time, values[:, 8], half)
    fb = fb[fb > loop.DIVIDER_START]
    if fb.size == 0:
        raise SimulationError(f"ISF at N = {ratio}: the divider gave no fb edge")
    return {"theta": theta, "sensitivity": sensitivity, "frequency": 1 / measured,
            "fb_delay": loop.divider_delay(rises, fb), "frozen": frozen,
            "frozen_theta": 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS}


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
    body = loop.supply(vdd) + loop.band_lines(point["band"], vdd)
    held = (("inp", "p7"), ("inn", "p3"), ("outp", "p0"), ("outn", "p4"), ("vbn", "vbn"), ("vbp", "vbp"))
    body += [f"vhold_{pin} {pin} 0 dc {frozen[node][0]:.6g} ac {int(pin == 'inp')}" for pin, node in held]
    body += ["xs vdd 0 inp inn outp outn vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage",
             "hsense sense 0 vhold_outp 1"]
    controls = []
    for k in range(CYCLE_POINTS):
        controls += [f"alter vhold_{pin} dc={frozen[node][k]:.6g}" for pin, node in held]
        controls += noise_lines("output", "vhold_inp", NOISE_SWEEP, f"stage_{ratio}_{k}")
    text = loop.deck(f"ring stage noise at N = {ratio}", corner, run_dir, body, controls, cells=["ring_stage"])
    run_deck(text, run_dir, f"stage_{ratio}")
    spectra = [noise.read_noise(Path(run_dir) / f"stage_{ratio}_{k}.txt") for k in range(CYCLE_POINTS)]
    return spectra[0][0], np.array([density for _, density in spectra])


def vi_noise(corner, run_dir, points):
    """vi_stage and bias noise as a voltage at vctrl, by ratio.

    The output is vbn - vbp, since the starving nmos and pmos carry one current in similar
    inversion and a rise of vctrl raises vbn and lowers vbp. ngspice refers it to vctrl.
    """
    vdd = corner.vdd
    body = loop.supply(vdd) + loop.control("pd", "pd", 0)
    body += [f"vvctrl vctrl 0 dc {points[RATIOS[0]]['vctrl']:.6g} ac 1",
             "xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xvi vdd 0 pd vctrl iref vbn vbp vi_stage",
             "esense sense 0 vbn vbp 1"]
    controls = []
    for ratio in RATIOS:
        controls += [f"alter vvctrl dc={points[ratio]['vctrl']:.6g}"]
        controls += noise_lines("input", "vvctrl", VCTRL_SWEEP, f"vi_{ratio}")
    text = loop.deck("vi_stage noise", corner, run_dir, body, controls, cells=["cgm_bias", "vi_stage"])
    run_deck(text, run_dir, "vi", tolerate=loop.TOLERATED)
    return {ratio: noise.read_noise(Path(run_dir) / f"vi_{ratio}.txt") for ratio in RATIOS}


def pump_noise(corner, run_dir, points):
    """Current noise into vctrl of the pump with up and dn both on, with bias and cp_buffer, by ratio."""
    vdd = corner.vdd
    body = loop.supply(vdd) + loop.control("pd", "pd", 0) + loop.control("cpen", "cp_en", f"{vdd:g}")
    body += loop.control("preset", "preset", 0) + loop.trim_lines(points[RATIOS[0]]["trim"], vdd)
    body += loop.control("up", "up", f"{vdd:g}") + loop.control("upb", "upb", 0)
    body += loop.control("dn", "dn", f"{vdd:g}") + loop.control("dnb", "dnb", 0)
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             f"vprobe vctrl 0 dc {points[RATIOS[0]]['vctrl']:.6g} ac 1",
             "hsense sense 0 vprobe 1"]
    controls = []
    for ratio in RATIOS:
        code = points[ratio]["trim"]
        controls += [f"alter vt{k} dc={loop.level_value((code >> k) & 1, vdd)}" for k in range(5)]
        controls += [f"alter vprobe dc={points[ratio]['vctrl']:.6g}"]
        controls += noise_lines("output", "vprobe", NOISE_SWEEP, f"pump_{ratio}")
    text = loop.deck("pump noise", corner, run_dir, body, controls)
    run_deck(text, run_dir, "pump_noise", tolerate=loop.TOLERATED)
    return {ratio: noise.read_noise(Path(run_dir) / f"pump_{ratio}.txt") for ratio in RATIOS}


def filter_noise(corner, run_dir, vctrl):
    """Open-circuit noise voltage at vctrl of the loop filter, held at DC through a noiseless 1 GΩ."""
    body = [f"vhold hold 0 dc {vctrl:.6g} ac 1", "rhold hold vctrl 1g noisy=0", "xlf vctrl 0 loop_filter",
            "esense sense 0 vctrl 0 1"]
    text = loop.deck("loop filter noise", corner, run_dir, body,
                     noise_lines("output", "vhold", VCTRL_SWEEP, "filter"), cells=["loop_filter"])
    run_deck(text, run_dir, "filter_noise")
    return noise.read_noise(Path(run_dir) / "filter.txt")


def on_grid(f, spectrum, grid):
    """A density sampled at f, on the offset grid, interpolated in log-log."""
    if grid[0] < f[0] or grid[-1] > f[-1]:
        raise SimulationError("a noise sweep does not cover the integration band")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(spectrum, 1e-40))))


# budget

def budget(ratio, point, isf, stage, vi, pump, filter_spectrum, blocks, grid):
    """Output phase noise by source (rad²/Hz on grid) and the loop's figures at one ratio."""
    delay = T_REF / 2 + blocks["fb_delay"] + blocks["pfd_delay"]
    icp = model_bench.pump_average(blocks, point["trim"])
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
    blocks = model_bench.pump_currents(corner, run_dir, preset)
    blocks["pfd_delay"], blocks["pfd_width"] = model_bench.pfd_timing(corner, run_dir, preset)
    blocks["filter"] = model_bench.filter_values(corner, run_dir)

    progress("noise: ISF runs of the loaded ring, one a mode")
    isf = {ratio: isf_run(corner, run_dir, ratio, points[ratio]) for ratio in RATIOS}
    blocks["fb_delay"] = isf[16]["fb_delay"]
    progress("noise: .noise of the ring stage, vi_stage, pump and filter")
    stages = {ratio: stage_noise(corner, run_dir, ratio, points[ratio], isf[ratio]["frozen"]) for ratio in RATIOS}
    vi = vi_noise(corner, run_dir, points)
    pump = pump_noise(corner, run_dir, points)
    filter_spectrum = filter_noise(corner, run_dir, preset)

    grid = noise.log_grid(F_LOW, F_HIGH)
    results, figures = {}, {}
    for ratio in RATIOS:
        spectra, free, loop_figures = budget(ratio, points[ratio], isf[ratio], stages[ratio], vi[ratio],
                                             pump[ratio], filter_spectrum, blocks, grid)
        f_out = isf[ratio]["frequency"]
        jitter = {name: noise.rms_jitter(grid, spectra[name], f_out) for name in SOURCES}
        total = math.sqrt(sum(value ** 2 for value in jitter.values()))
        results[ratio] = {"spectra": spectra, "free": free, "jitter": jitter, "total": total}
        rms, dc = noise.rms_and_dc(noise.isf_grid(isf[ratio]["theta"], isf[ratio]["sensitivity"])[1])
        one_mhz = float(np.interp(6.0, np.log10(grid), free))
        figures.update({f"n{ratio}_rj_ps": 1e12 * total,
                        f"n{ratio}_ring_ps": 1e12 * jitter["ring"],
                        f"n{ratio}_vi_ps": 1e12 * jitter["vi_stage and bias"],
                        f"n{ratio}_pump_ps": 1e12 * jitter["pump with bias and cp_buffer"],
                        f"n{ratio}_filter_ps": 1e12 * jitter["loop filter resistor"],
                        f"n{ratio}_reference_ps": 1e12 * jitter["reference"],
                        f"n{ratio}_band": points[ratio]["band"], f"n{ratio}_trim": points[ratio]["trim"],
                        f"n{ratio}_vctrl_mv": 1e3 * points[ratio]["vctrl"],
                        f"n{ratio}_kvco_ghz_per_v": 1e-9 * points[ratio]["kvco"],
                        f"n{ratio}_f_isf_ghz": 1e-9 * f_out,
                        f"n{ratio}_isf_rms_rad_per_fc": 1e-15 * rms,
                        f"n{ratio}_isf_dc_rad_per_fc": 1e-15 * dc,
                        f"n{ratio}_ring_free_1mhz_dbc": 10 * math.log10(one_mhz / 2),
                        **{f"n{ratio}_{name}": value for name, value in loop_figures.items()}})
    write_tables(run_dir, grid, results)
    ratio, total = worst({ratio: result["total"] for ratio, result in results.items()})
    return {"rj_ps": 1e12 * total, "worst_ratio": ratio,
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
