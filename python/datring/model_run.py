"""Block fits at the corner and the behavioural loop with datring_ctrl, shared by the model and temperature benches."""
import math
from pathlib import Path

import numpy as np

from datring import model, ring_fit
from datring.blocks import filter_values, pfd_timing, pump_average, pump_currents
from datring.spice import ROOT, START_UP_METHOD, SimulationError, read_wrdata, run_deck
from datring.tables import F_REF, controller_parameter

T_REF = 1 / F_REF
NDIV_CODES = {12: 0, 14: 1, 16: 2}
TRIM_NOMINAL = ring_fit.TRIM_MID
WINDOW_EDGE = ring_fit.WINDOW_EDGE

# Ring grid: bands 0, 8 and 15 at preset and at each window edge. The preset runs come
# first, bands 0 and 15 timed from the slowest guess and band 8 long enough for fb edges,
# and they time the edge runs. The bottom edge runs are timed for TABLE_SLOW of the band's
# preset frequency, as the loop benches' tables are, and the top edge runs for FIT_SLOW of
# it, since f rises with vctrl.
GRID_BANDS = (0, 8, 15)
DELAY_BAND = 8

# Runs whose frequency the fit already gives are timed for FIT_SLOW of it, which covers
# the fit's error.
FIT_SLOW = 0.95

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

LIBRARY = ROOT / "build" / "cosim" / "datring_ctrl_cosim.so"


# block fits

def ring_grid(corner, run_dir, preset):
    """Transistor ring at the grid bands and control voltages, and the divider delay.

    Returns the (band, vctrl, f) points, the divider delay from the long run of DELAY_BAND
    at preset, and the number of runs in the deck "grid", the window edges.
    """
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    points = [(band, preset, ring_fit.DIVIDER_RUN if band == DELAY_BAND else
               ring_fit.fit_run_length(ring_fit.slow_guess(band))) for band in GRID_BANDS]
    runs = ring_fit.ring_runs(corner, run_dir, "knots", points)
    _, ring, fb, _ = runs[GRID_BANDS.index(DELAY_BAND)]
    fb = fb[fb > ring_fit.DIVIDER_START]
    if fb.size == 0:
        raise SimulationError("the divider gave no fb edge in the grid's long run")
    grid = [(band, vctrl, run[0]) for (band, vctrl, _), run in zip(points, runs)]

    at_preset = {band: f for band, _, f in grid}
    edges = []
    for band in GRID_BANDS:
        edges += [(band, low, ring_fit.fit_run_length(ring_fit.TABLE_SLOW * at_preset[band])),
                  (band, high, ring_fit.fit_run_length(FIT_SLOW * at_preset[band]))]
    runs = ring_fit.ring_runs(corner, run_dir, "grid", edges)
    grid += [(band, vctrl, run[0]) for (band, vctrl, _), run in zip(edges, runs)]
    return grid, ring_fit.divider_delay(ring, fb), len(edges)


def timed(points, ring, share=FIT_SLOW):
    """(band, vctrl, stop) for (band, vctrl) points, each run timed for `share` of the fit's f."""
    return [(band, vctrl, ring_fit.fit_run_length(share * float(ring.frequency(band, vctrl)))) for band, vctrl in points]


def start_up(corner, run_dir, preset):
    """Bias start from zero current and preset settling from START_VCTRL, pd released at once.

    Returns the times from the release until the bias has started (bias_settled) and until
    vctrl stays within PRESET_BAND of the preset voltage, and vctrl's end value. vi_stage
    runs with preset high, as the controller holds it, so its filter starts as in the macro.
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
             "xvi vdd 0 pd vctrl iref preset vbn vbp vi_stage",
             f".ic v(vctrl)={START_VCTRL:g} v(xlf.zero)={START_VCTRL:g} v(vdum)={START_VCTRL:g}",
             START_UP_METHOD]
    controls = [f"tran 5p {START_RUN:g} 0 {START_STEP:g} uic",
                "wrdata start.txt v(iref) v(vctrl) v(xvi.vptf)"]
    text = ring_fit.deck("bias start and preset", corner, run_dir, body, controls)
    run_deck(text, run_dir, "start", tolerate=ring_fit.TOLERATED)
    time, values = read_wrdata(Path(run_dir) / "start.txt", 3)
    bias = bias_settled(time, values[:, 0], vdd - values[:, 2])
    settle = _settled(time, values[:, 1], PRESET_BAND, "vctrl", preset)
    return bias - PD_RELEASE, settle - PD_RELEASE, float(values[-1, 1])


def bias_settled(time, iref, base_drive):
    """Time from which both bias lines stay within BIAS_BAND of their end values.

    iref is cgm_bias's n gate line and base_drive vdd less the filtered p gate line of
    vi_stage's base units.
    """
    return max(_settled(time, iref, BIAS_BAND * iref[-1], "iref"),
               _settled(time, base_drive, BIAS_BAND * base_drive[-1], "base gate line"))


def _settled(time, signal, band, name, final=None):
    """Time from which signal stays within band of final, by default its own last value."""
    final = signal[-1] if final is None else final
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if outside.size and outside[-1] >= time.size - 2:
        raise SimulationError(f"{name} has not settled by the end of the start-up run")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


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


# bench pieces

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
    """Preset, start-up, pump, PFD and filter runs, and the ring grid and its fit, at the corner."""
    preset = ring_fit.preset_voltage(corner, run_dir)
    low, high = WINDOW_EDGE, corner.vdd - WINDOW_EDGE
    if not low < preset < high:
        raise SimulationError(f"preset vctrl {preset:.3f} V lies outside the control window")
    blocks = {"preset": preset}
    blocks["bias_start"], blocks["preset_settle"], blocks["preset_end"] = start_up(corner, run_dir, preset)
    blocks.update(pump_currents(corner, run_dir, preset, preset))
    blocks["pfd_delay"], blocks["pfd_width"] = pfd_timing(corner, run_dir, preset)
    blocks["filter"] = filter_values(corner, run_dir)
    blocks["grid"], blocks["fb_delay"], blocks["grid_runs"] = ring_grid(corner, run_dir, preset)
    blocks["ring"] = model.fit_ring(blocks["grid"], low, high)
    return blocks
