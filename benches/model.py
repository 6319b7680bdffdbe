#!/usr/bin/env python3
"""Model bench: block fits at the corner, then the behavioural loop with datring_ctrl from reset release."""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring import ring_fit  # noqa: E402
from datring.blocks import filter_values, pfd_timing, pump_average, pump_currents  # noqa: E402
from datring import measure, model  # noqa: E402
from datring.spice import START_UP_METHOD, SimulationError, bench_main, read_wrdata, run_deck  # noqa: E402
from datring.tables import (F_REF, INDEX_STRIDE, RATIOS, TableError,  # noqa: E402
                            controller_parameter, read_trim_table)

T_REF = 1 / F_REF
NDIV_CODES = {12: 0, 14: 1, 16: 2}
TRIM_NOMINAL = ring_fit.TRIM_MID
WINDOW_EDGE = ring_fit.WINDOW_EDGE

# ring grid: the band curve's bands at the window edges and at preset, and the check
# points between them
GRID_BANDS = (0, 8, 15)
CHECK_BANDS = (4, 12)
FIT_ERROR_LIMIT = 1.0

# Runs whose frequency the fit already gives are timed for FIT_SLOW of it, which covers
# the fit's error. KVCO_STEP either side of each locked point gives the ring's own Kvco.
FIT_SLOW = 0.95
KVCO_STEP = 20e-3

# Start-up: the controller's wait before its first count. vctrl settles onto the preset
# through R and C1 (about 130 ns at tt), so it is judged against the preset voltage of the
# operating point, and the run lasts long enough to see it settle past the wait.
START_CYCLES = controller_parameter("START_CYCLES")
BIAS_BAND = 0.01
PRESET_BAND = 5e-3
PD_RELEASE = 5e-9
START_RUN = 800e-9
START_STEP = 50e-12

# The pump's preset switch is gated off while pd is high, so vctrl floats in power-down
# and may have fallen to ground by the time pd falls. The start checks begin there.
START_VCTRL = 0.0

# Temperature ends. Band 8 is where the band search starts, and the 4 GHz band at tt. It
# runs at each window edge, KEPT inside each (the vctrl_window row's margin) and at
# mid-window, and bands 0 and 1 at mid-window. A run at the other end is timed for
# TEMPERATURE_SLOW of the fit's frequency at the corner, since the ring drifts by under
# 10% over the range.
TEMPERATURES = (-40.0, 125.0)
DRIFT_BAND = 8
STEP_BANDS = (0, 1)
KEPT = 0.02
TEMPERATURE_SLOW = 0.85

# the far end's bypass run, and the registers it writes
FAR_RUN = 1.6e-6
ADDR_MODE = 0
ADDR_BAND = 2
ADDR_TRIM = 3
MODE_BYPASS = 2

# model run
REF_START = 1e-9
REF_EDGE = 2e-12
RELEASE = 21e-9
RUN = 3.2e-6
MODEL_STEP = 5e-12
SAMPLE = T_REF / 8
PIN_EDGE = 10e-12
COMPLIANCE = 0.05
FINAL_CYCLES = 16

CELLS = ring_fit.CELLS
LIBRARY = ROOT / "build" / "cosim" / "datring_ctrl_cosim.so"
OSDI = "ring_osc.osdi"


# block fits

def ring_grid(corner, run_dir, preset):
    """Transistor ring at the grid bands and control voltages, and the divider delay.

    The last run, band 8 at preset, is long enough for fb edges and gives the delay.
    """
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    points = []
    for band in GRID_BANDS:
        for vctrl in (low, high):
            points.append((band, vctrl, ring_fit.fit_run_length(ring_fit.TABLE_SLOW * ring_fit.slow_guess(band))))
    points += [(band, preset, ring_fit.fit_run_length(ring_fit.slow_guess(band))) for band in GRID_BANDS if band != 8]
    points.append((8, preset, ring_fit.DIVIDER_RUN))
    runs = ring_fit.ring_runs(corner, run_dir, "grid", points)
    grid = [(band, vctrl, run[0]) for (band, vctrl, _), run in zip(points, runs)]
    _, ring, fb, _ = runs[-1]
    fb = fb[fb > ring_fit.DIVIDER_START]
    if fb.size == 0:
        raise SimulationError("the divider gave no fb edge in the grid's long run")
    return grid, ring_fit.divider_delay(ring, fb)


def check_points(corner, preset):
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    return [(band, vctrl) for band in CHECK_BANDS for vctrl in ((low + preset) / 2, (preset + high) / 2)]


def timed(points, ring, share=FIT_SLOW):
    """(band, vctrl, stop) for (band, vctrl) points, each run timed for `share` of the fit's f."""
    return [(band, vctrl, ring_fit.fit_run_length(share * float(ring.frequency(band, vctrl)))) for band, vctrl in points]


def ring_check(corner, run_dir, preset, ring):
    """Direct transistor runs at bands and voltages between the grid's."""
    points = timed(check_points(corner, preset), ring)
    runs = ring_fit.ring_runs(corner, run_dir, "check", points)
    return [(band, vctrl, run[0]) for (band, vctrl, _), run in zip(points, runs)]


def kvco_check(corner, run_dir, ring, runs):
    """The loaded ring KVCO_STEP either side of each ratio's locked point, on the band picked.

    Returns the ring's Kvco in Hz/V by ratio.
    """
    points = []
    for ratio in RATIOS:
        vlock = runs[ratio]["vctrl_mv"] / 1e3
        points += [(runs[ratio]["band"], vlock + side * KVCO_STEP) for side in (-1, 1)]
    found = ring_fit.ring_runs(corner, run_dir, "kvco", timed(points, ring))
    pairs = [(vctrl, run[0]) for (_, vctrl), run in zip(points, found)]
    return {ratio: model.circuit_kvco(pairs[2 * k], pairs[2 * k + 1]) for k, ratio in enumerate(RATIOS)}


def start_up(corner, run_dir, preset):
    """Bias start from zero current and preset settling from START_VCTRL, pd released at once.

    Returns the times from the release until iref's gate line stays within BIAS_BAND of its
    end value and until vctrl stays within PRESET_BAND of the preset voltage, and vctrl's
    end value.
    """
    vdd = corner.vdd
    body = ring_fit.supply(vdd) + ring_fit.control("cpen", "cp_en", 0) + ring_fit.control("preset", "preset", f"{vdd:g}")
    body += ring_fit.control("pd", "pd", ring_fit.pwl([(0, vdd), (PD_RELEASE, vdd), (PD_RELEASE + 20e-12, 0)]))
    body += ring_fit.trim_lines(TRIM_NOMINAL, vdd)
    body += ring_fit.control("up", "up", 0) + ring_fit.control("upb", "upb", f"{vdd:g}")
    body += ring_fit.control("dn", "dn", 0) + ring_fit.control("dnb", "dnb", f"{vdd:g}")
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             "xlf vctrl 0 loop_filter",
             f".ic v(vctrl)={START_VCTRL:g} v(xlf.zero)={START_VCTRL:g} v(vdum)={START_VCTRL:g}",
             START_UP_METHOD]
    controls = [f"tran 5p {START_RUN:g} 0 {START_STEP:g} uic",
                "wrdata start.txt v(iref) v(vctrl)"]
    text = ring_fit.deck("bias start and preset", corner, run_dir, body, controls)
    run_deck(text, run_dir, "start", tolerate=ring_fit.TOLERATED)
    time, values = read_wrdata(Path(run_dir) / "start.txt", 2)
    bias = _settled(time, values[:, 0], BIAS_BAND * values[-1, 0], "iref")
    settle = _settled(time, values[:, 1], PRESET_BAND, "vctrl", preset)
    return bias - PD_RELEASE, settle - PD_RELEASE, float(values[-1, 1])


def _settled(time, signal, band, name, final=None):
    """Time from which signal stays within band of final, by default its own last value."""
    final = signal[-1] if final is None else final
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if outside.size and outside[-1] >= time.size - 2:
        raise SimulationError(f"{name} has not settled by the end of the start-up run")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def tuning_points(vdd):
    """DRIFT_BAND's control voltages: each window edge, KEPT inside it, and the middle."""
    low, high = WINDOW_EDGE, vdd - WINDOW_EDGE
    return [low, low + KEPT, (low + high) / 2, high - KEPT, high]


def end_points(vdd):
    """(band, vctrl) of one temperature end: the tuning points, then STEP_BANDS at mid-window."""
    tuning = tuning_points(vdd)
    return [(DRIFT_BAND, vctrl) for vctrl in tuning] + [(band, tuning[2]) for band in STEP_BANDS]


def analysis_temperatures(log):
    """Temperatures of every analysis in an ngspice log."""
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


def check_temperature(log, temp, runs):
    """Every transient of the run must have been done at the temperature asked for."""
    found = analysis_temperatures(log)
    if len(found) < runs:
        raise SimulationError(f"the log names the temperature of {len(found)} analyses, expected {runs}")
    wrong = sorted({value for value in found if abs(value - temp) > 1e-6})
    if wrong:
        raise SimulationError(f"analyses ran at {wrong} °C, not at {temp:g} °C")


def temperature_end(corner, run_dir, ring, grid, temp):
    """The loaded ring at end_points at one temperature end, in the form measure.drift_rule takes.

    At a corner that sits at this end, the grid's own runs at DRIFT_BAND's window edges
    are the same runs, so they are taken from there.
    """
    name = "cold" if temp < 0 else "hot"
    points = end_points(corner.vdd)
    found = {}
    if abs(temp - corner.temp) < 1e-6:
        check_temperature((Path(run_dir) / "grid.log").read_text(), temp, len(grid))
        found = {(band, round(vctrl, 6)): f for band, vctrl, f in grid}
    missing = [point for point in points if (point[0], round(point[1], 6)) not in found]
    runs = ring_fit.ring_runs(corner, run_dir, f"temperature_{name}", timed(missing, ring, TEMPERATURE_SLOW),
                          temp=temp)
    check_temperature((Path(run_dir) / f"temperature_{name}.log").read_text(), temp, len(missing))
    found.update({(band, round(vctrl, 6)): run[0] for (band, vctrl), run in zip(missing, runs)})
    f = [found[band, round(vctrl, 6)] for band, vctrl in points]
    count = len(tuning_points(corner.vdd))
    return {"vctrl": tuning_points(corner.vdd), "f": f[:count], "band_0": f[count], "band_1": f[count + 1]}


def temperature_check(corner, blocks):
    """Window margin, bandwidth and phase margin at the far temperature end after the worst landing.

    Each end's table is the corner's scaled by DRIFT_BAND's frequency at mid-window there. For
    every ratio, calibrating end and side, the band nearest the target at the calibrating
    end is landed half a step plus one count off it, and the loop holds the target at the
    other end on that band and its trim from the controller's table. The bandwidth and
    phase margin come at the locked point clipped to the window.
    """
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    preset, ring = blocks["preset"], blocks["ring"]
    base = float(ring.frequency(DRIFT_BAND, (low + high) / 2))
    delay = T_REF / 2 + blocks["fb_delay"] + blocks["pfd_delay"]
    try:
        trims = read_trim_table()
    except TableError as error:
        raise SimulationError(str(error)) from error
    cases = []
    for ratio in RATIOS:
        target = ratio * F_REF
        for calibrate, hold in (TEMPERATURES, TEMPERATURES[::-1]):
            end = ring.scaled(blocks["drift"][calibrate] / base)
            band = min(range(16), key=lambda b: abs(math.log(float(end.frequency(b, preset)) / target)))
            for side in (-1, 1):
                vctrl, far = model.far_end(end, band, target, preset, side,
                                           blocks["drift"][hold] / blocks["drift"][calibrate], low, high)
                clipped = min(max(vctrl, low), high)
                code = trims[NDIV_CODES[ratio] * INDEX_STRIDE + band]
                icp = pump_average(blocks, code)
                fc, margin = model.loop_figures(icp, float(far.kvco(band, clipped)), ratio, delay, blocks["filter"])
                cases.append({"ratio": ratio, "calibrate": calibrate, "side": side, "band": band, "trim": code,
                              "vctrl_mv": 1e3 * vctrl,
                              "window_margin_mv": 1e3 * model.window_margin(vctrl, low, high),
                              "bandwidth_mhz": 1e-6 * fc, "phase_margin_deg": margin, "ring": far})
    return cases


# model deck

def bridge_models(vdd):
    half = f"{vdd / 2:g}"
    return [f".model to_digital adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
            f".model to_analog dac_bridge(out_low=0 out_high={vdd:g} t_rise={PIN_EDGE:g} t_fall={PIN_EDGE:g})"]


def pfd_pump_lines(vdd, blocks, bias=None):
    """Behavioural PFD and pump on ref, fb, cp_en_a and trim t0_a to t4_a, driving vctrl.

    The flops take the transistor PFD's delay from a ref edge to up, and the reset path
    the width of its reset pulse. The PFD is held in reset while cp_en is low. The pump
    current follows the trim code from the transistor pump's table, dn scaled by its
    measured ratio to up, each falling to zero at its rail over COMPLIANCE. Given a bias
    node, the pump works only while it is high.
    """
    delay, width = blocks["pfd_delay"], blocks["pfd_width"]
    up = blocks["icp_up"]
    table = ", ".join(f"{code}, {current:.6g}" for code, current in enumerate(up))
    code = " + ".join(f"{1 << k}*v(t{k}_a)" for k in range(5))
    ratio = blocks["icp_dn"] / up[TRIM_NOMINAL]
    on = f"v({bias}) / {vdd:g} * " if bias else ""
    return [
        f".model pfd_flop d_dff(clk_delay={max(delay - 1e-12, 1e-12):.4g} set_delay=1p reset_delay=1p "
        "ic=0 rise_delay=1p fall_delay=1p)",
        f".model pfd_and d_and(rise_delay={max(width - 3e-12, 1e-12):.4g} fall_delay=1p)",
        ".model pfd_or d_or(rise_delay=1p fall_delay=1p)",
        ".model pfd_not d_inverter(rise_delay=1p fall_delay=1p)",
        "abridge_pfd [ref fb cp_en_a vdd] [ref_d fb_d cp_en_pfd high_d] to_digital",
        "aflop_up high_d ref_d null pfd_reset up_d null pfd_flop",
        "aflop_dn high_d fb_d null pfd_reset dn_d null pfd_flop",
        "aboth [up_d dn_d] both_d pfd_and",
        "aidle cp_en_pfd idle_d pfd_not",
        "areset [both_d idle_d] pfd_reset pfd_or",
        "abridge_pump [up_d dn_d] [up_a dn_a] to_analog",
        f"bcode code 0 v = ({code}) / {vdd:g}",
        f"bpump 0 vctrl i = {on}pwl(v(code), {table}) * (v(up_a) / {vdd:g} * tanh(max({vdd:g} - v(vctrl), 0) / {COMPLIANCE:g})"
        f" - {ratio:.6g} * v(dn_a) / {vdd:g} * tanh(max(v(vctrl), 0) / {COMPLIANCE:g}))",
    ]


def preset_lines(vdd, blocks, bias):
    """The preset switch from vctrl to the measured preset, closed while preset_a and the bias are high."""
    return [f"vpreset preset_level 0 {blocks['preset']:.6g}",
            f"bswitch preset_on 0 v = v({bias}) / {vdd:g} * v(preset_a)",
            "spreset vctrl preset_level preset_on 0 preset_switch",
            f".model preset_switch sw(vt={vdd / 2:g} vh=0 ron={blocks['preset_ron']:.6g} roff=1e12)"]


def register_writes(vdd, writes, edge):
    """Sources for register writes, one a reference cycle, the first sampled on the ref edge at `edge`."""
    count = len(writes)
    if count == 0:
        raise ValueError("no register writes")
    start, end = edge - T_REF / 2, edge + (count - 1) * T_REF + T_REF / 4
    lines = [f"vwe we_a 0 {ring_fit.pwl([(0, 0), (start, 0), (start + PIN_EDGE, vdd), (end, vdd), (end + PIN_EDGE, 0)])}"]
    for name, width, field in (("a", 4, 0), ("d", 8, 1)):
        for k in range(width):
            points = [(0, 0.0)]
            for n, write in enumerate(writes):
                level = vdd * ((write[field] >> k) & 1)
                at = start + n * T_REF
                points += [(at, points[-1][1]), (at + PIN_EDGE, level)]
            lines.append(f"v{name}{k} {name}{k}_a 0 {ring_fit.pwl(points)}")
    return lines


def model_deck(corner, run_dir, blocks, ratio, osdi, name, ring=None, writes=(), run=RUN):
    """The behavioural loop with datring_ctrl from reset, the register writes made after release.

    vctrl starts at START_VCTRL. The bias comes up bias_start after pd
    falls, and until then the preset switch and the pump are off. Every output is
    sampled at SAMPLE, where each ref edge falls.
    """
    vdd = corner.vdd
    ring = ring or blocks["ring"]
    first_after = REF_START + math.ceil((RELEASE - REF_START) / T_REF) * T_REF
    high_time = T_REF / 2 - REF_EDGE
    inputs = "rst_a ref fb slip we_a " + " ".join(f"a{k}_a" for k in (3, 2, 1, 0)) + " " + \
        " ".join(f"d{k}_a" for k in range(7, -1, -1))
    digital = "rst_d ref_c fb_c slip_d we_d " + " ".join(f"a{k}_d" for k in (3, 2, 1, 0)) + " " + \
        " ".join(f"d{k}_d" for k in range(7, -1, -1))
    outputs = ("b3 b2 b1 b0 bb3 bb2 bb1 bb0 t4 t3 t2 t1 t0 n1 n0 pd cp_en preset locked cal_fail "
               "r7 r6 r5 r4 r3 r2 r1 r0")
    shown = "b3 b2 b1 b0 t4 t3 t2 t1 t0 n1 n0 cp_en preset locked cal_fail"
    lines = [f"* datring model at N = {ratio}"] + corner.header_lines() + corner.netlist_lines(["loop_filter"], run_dir)
    lines += ring_fit.supply(vdd)
    lines += [f"vref ref 0 pulse(0 {vdd:g} {REF_START - REF_EDGE / 2:.6g} {REF_EDGE:g} {REF_EDGE:g} "
              f"{high_time:.6g} {T_REF:g})",
              f"vrst rst_a 0 {ring_fit.pwl([(0, 0), (RELEASE, 0), (RELEASE + PIN_EDGE, vdd)])}"]
    lines += register_writes(vdd, [(1, NDIV_CODES[ratio])] + list(writes), first_after + T_REF)
    lines += bridge_models(vdd)
    lines += [f'.model controller d_cosim(simulation="./{LIBRARY.name}" delay=1p)',
              f"abridge_in [{inputs}] [{digital}] to_digital",
              f"actrl [{digital}] [{outputs}] controller",
              f"abridge_out [{shown}] [" + " ".join(f"{pin}_a" for pin in shown.split()) + "] to_analog",
              f".model bias_start d_inverter(rise_delay={blocks['bias_start']:.4g} fall_delay=1p)",
              "abias pd bias_on bias_start",
              "abridge_bias [bias_on] [bias_a] to_analog",
              "nring vdd 0 vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 fb slip b0_a b1_a b2_a b3_a n0_a n1_a ringmodel",
              ring.model_line("ringmodel", blocks["fb_delay"])]
    lines += pfd_pump_lines(vdd, blocks, "bias_a") + preset_lines(vdd, blocks, "bias_a")
    lines += ["xlf vctrl 0 loop_filter"]
    lines += [f".ic v(phase)=0 v(vctrl)={START_VCTRL:g} v(xlf.zero)={START_VCTRL:g}", ".options interp"]
    saved = "v(phase) v(vctrl) " + " ".join(f"v({pin}_a)" for pin in shown.split())
    controls = [f"pre_osdi {osdi}", f"save {saved}",
                f"tran {SAMPLE:.6g} {run:g} 0 {MODEL_STEP:g} uic",
                f"wrdata {name}.txt {saved}", "echo datring_run_complete"]
    return "\n".join(lines + [".control"] + controls + [".endc", ".end", ""]), len(saved.split())


def run_model(corner, run_dir, blocks, ratio, osdi, name=None, ring=None, writes=(), run=RUN, require_lock=True):
    """One model run from reset release at `ratio`, and its figures.

    A run that ends unlocked fails, or with require_lock off gives only locked = 0 and its
    last control voltage.
    """
    vdd = corner.vdd
    ring = ring or blocks["ring"]
    name = name or f"model_{ratio}"
    text, columns = model_deck(corner, run_dir, blocks, ratio, osdi, name, ring, writes, run)
    run_deck(text, run_dir, name, timeout=1800)
    time, values = read_wrdata(Path(run_dir) / f"{name}.txt", columns)
    phase, vctrl = values[:, 0], values[:, 1]
    bits = values[:, 2:] > vdd / 2
    band_bits, trim_bits, ndiv_bits = bits[:, 0:4], bits[:, 4:9], bits[:, 9:11]
    cp_en, locked, cal_fail = bits[:, 11], bits[:, 13], bits[:, 14]
    band = band_bits @ np.array([8, 4, 2, 1])
    trim = trim_bits @ np.array([16, 8, 4, 2, 1])
    ratio_now = 12 + 2 * np.minimum(ndiv_bits @ np.array([2, 1]), 2)
    if ratio_now[-1] != ratio:
        raise SimulationError(f"the controller runs the divider at N = {ratio_now[-1]}, not {ratio}")
    if not locked[-1]:
        if require_lock:
            raise SimulationError(f"{name}: not locked at the end of the {run * 1e6:g} µs run")
        return {"locked": 0, "vctrl_mv": 1e3 * float(vctrl[-1])}

    # ref edges after the loop closed for good
    on = time >= REF_START
    edges = on & (np.abs(np.mod(time - REF_START + T_REF / 2, T_REF) - T_REF / 2) < SAMPLE / 4)
    closed = np.flatnonzero(~cp_en)
    start = time[closed[-1]] if closed.size else 0.0
    edges &= time > start
    frequency = ring.frequency(band[edges], vctrl[edges])
    offsets = model.edge_offsets(phase[edges], frequency, blocks["fb_delay"], ratio_now[edges], T_REF)
    rises = np.flatnonzero(locked[1:] & ~locked[:-1]) + 1
    lock = model.lock_time(RELEASE, time[rises[-1]], time[edges], offsets)

    # loop at the locked point
    tail = time >= time[-1] - FINAL_CYCLES * T_REF
    vlock = float(np.mean(vctrl[tail]))
    code = int(trim[-1])
    icp = pump_average(blocks, code)
    kvco = float(ring.kvco(band[-1], vlock))
    delay = T_REF / 2 + blocks["fb_delay"] + blocks["pfd_delay"]
    fc, margin = model.loop_figures(icp, kvco, ratio, delay, blocks["filter"])
    return {"locked": 1, "lock_time_us": 1e6 * lock, "band": int(band[-1]), "trim": code, "vctrl_mv": 1e3 * vlock,
            "window_margin_mv": 1e3 * model.window_margin(vlock, WINDOW_EDGE, vdd - WINDOW_EDGE),
            "kvco_ghz_per_v": 1e-9 * kvco, "icp_ua": 1e6 * icp, "bandwidth_mhz": 1e-6 * fc,
            "phase_margin_deg": margin, "cal_fail": int(cal_fail[-1]),
            "static_offset_ps": 1e12 * float(np.mean(offsets[-FINAL_CYCLES:]))}


# bench

def compile_ring(run_dir):
    osdi = ring_fit.compile_model(run_dir)
    if not LIBRARY.is_file():
        raise SimulationError(f"no controller library {LIBRARY}, run make cosim")
    link = Path(run_dir) / LIBRARY.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LIBRARY)
    return osdi


def fit_blocks(corner, run_dir):
    """Every block measurement the model takes, at the corner."""
    preset = ring_fit.preset_voltage(corner, run_dir)
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    if not low < preset < high:
        raise SimulationError(f"preset vctrl {preset:.3f} V lies outside the control window")
    blocks = {"preset": preset}
    blocks["bias_start"], blocks["preset_settle"], blocks["preset_end"] = start_up(corner, run_dir, preset)
    blocks.update(pump_currents(corner, run_dir, preset, preset))
    blocks["pfd_delay"], blocks["pfd_width"] = pfd_timing(corner, run_dir, preset)
    blocks["filter"] = filter_values(corner, run_dir)
    grid, blocks["fb_delay"] = ring_grid(corner, run_dir, preset)
    blocks["ring"] = model.fit_ring(grid, low, high)
    blocks["check"] = ring_check(corner, run_dir, preset, blocks["ring"])
    blocks["fit_error"] = model.fit_error_pct(blocks["ring"], blocks["check"])
    if abs(blocks["fit_error"]) > FIT_ERROR_LIMIT:
        raise SimulationError(f"the ring fit misses a direct run by {blocks['fit_error']:.2f}%")

    # The temperature check's drift is band 8 at mid-window, the drift rule's own, so the
    # two see one drift and no run is added for it.
    blocks["ends"] = {temp: temperature_end(corner, run_dir, blocks["ring"], grid, temp) for temp in TEMPERATURES}
    blocks["drift"] = {temp: end["f"][2] for temp, end in blocks["ends"].items()}
    return blocks


def run(corner, run_dir):
    run_dir = Path(run_dir)
    blocks = fit_blocks(corner, run_dir)
    osdi = compile_ring(run_dir)
    runs = {ratio: run_model(corner, run_dir, blocks, ratio, osdi) for ratio in RATIOS}
    circuit = kvco_check(corner, run_dir, blocks["ring"], runs)
    for ratio in RATIOS:
        runs[ratio]["kvco_circuit_ghz_per_v"] = 1e-9 * circuit[ratio]

    # per-ratio table in the run folder
    names = list(runs[RATIOS[0]])
    rows = ["ratio," + ",".join(names)]
    rows += [f"{ratio}," + ",".join(f"{runs[ratio][name]:.6g}" for name in names) for ratio in RATIOS]
    (run_dir / "model_runs.csv").write_text("\n".join(rows) + "\n")

    cases = temperature_check(corner, blocks)
    names = [name for name in cases[0] if name != "ring"]
    rows = [",".join(names)] + [",".join(f"{case[name]:.6g}" for name in names) for case in cases]
    (run_dir / "temperature_check.csv").write_text("\n".join(rows) + "\n")

    # the worst case run at the far end, band and trim forced through bypass
    worst = min(cases, key=lambda case: case["window_margin_mv"])
    writes = [(ADDR_BAND, worst["band"]), (ADDR_TRIM, worst["trim"]), (ADDR_MODE, MODE_BYPASS)]
    far = run_model(corner, run_dir, blocks, worst["ratio"], osdi, "far_end", worst["ring"], writes, FAR_RUN,
                    require_lock=False)

    figures = {"lock_time_us": max(r["lock_time_us"] for r in runs.values()),
               "bandwidth_min_mhz": min(r["bandwidth_mhz"] for r in runs.values()),
               "bandwidth_max_mhz": max(r["bandwidth_mhz"] for r in runs.values()),
               "phase_margin_deg": min(r["phase_margin_deg"] for r in runs.values()),
               "window_margin_mv": min(r["window_margin_mv"] for r in runs.values()),
               "cal_fail_runs": sum(r["cal_fail"] for r in runs.values())}
    figures["kvco_error_pct"] = model.kvco_error_pct([runs[ratio]["kvco_ghz_per_v"] for ratio in RATIOS],
                                                     [runs[ratio]["kvco_circuit_ghz_per_v"] for ratio in RATIOS])
    for ratio, result in runs.items():
        for name in ("lock_time_us", "band", "trim", "vctrl_mv", "bandwidth_mhz", "phase_margin_deg",
                     "kvco_ghz_per_v", "kvco_circuit_ghz_per_v"):
            figures[f"n{ratio}_{name}"] = result[name]
    figures.update({"temperature_margin_mv": min(case["window_margin_mv"] for case in cases),
                    "temperature_bandwidth_min_mhz": min(case["bandwidth_mhz"] for case in cases),
                    "temperature_bandwidth_max_mhz": max(case["bandwidth_mhz"] for case in cases),
                    "temperature_phase_margin_deg": min(case["phase_margin_deg"] for case in cases),
                    "temperature_far_locked": int(far["locked"] == 1 and model.window_margin(
                        far["vctrl_mv"] / 1e3, WINDOW_EDGE, corner.vdd - WINDOW_EDGE) >= 0),
                    "temperature_far_vctrl_mv": far["vctrl_mv"]})
    cold, hot = (blocks["ends"][temp] for temp in TEMPERATURES)
    figures.update(measure.drift_rule(cold, hot, KEPT))
    figures.update({"f_mid_cold_ghz": 1e-9 * cold["f"][2], "f_mid_hot_ghz": 1e-9 * hot["f"][2]})
    figures.update({"ring_fit_error_pct": abs(blocks["fit_error"]),
                    "preset_mv": 1e3 * blocks["preset"],
                    "bias_start_ns": 1e9 * blocks["bias_start"],
                    "preset_settle_ns": 1e9 * blocks["preset_settle"],
                    "start_margin_ns": 1e9 * (START_CYCLES * T_REF - max(blocks["bias_start"], blocks["preset_settle"])),
                    "pfd_delay_ps": 1e12 * blocks["pfd_delay"],
                    "pfd_reset_ps": 1e12 * blocks["pfd_width"],
                    "divider_delay_ps": 1e12 * blocks["fb_delay"]})
    return figures


def main():
    return bench_main("model", __doc__, run)


if __name__ == "__main__":
    sys.exit(main())
