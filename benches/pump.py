#!/usr/bin/env python3
"""Pump bench: charge_pump, cp_buffer, cgm_bias and loop_filter over the control window and trim."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from datring.spice import START_UP_METHOD, SimulationError, bench_main, read_wrdata, run_deck  # noqa: E402
from datring.tables import read_trim_table  # noqa: E402

CELLS = ["cgm_bias", "charge_pump", "cp_buffer", "loop_filter"]
T_REF = 4e-9
PULSE = 80e-12
LEAD = 10e-12           # phase error of a loop in lock, up and dn leading by turns
EDGE = 20e-12
PD_RELEASE = 5e-9
# pd falls over 100 ps. With the 20 ps edge of the other inputs the ff_cold run from uic
# stopped with "timestep too small" on pd just as the eight-unit bias started.
PD_EDGE = 100e-12
START = 60e-9
WAVE_START = 4e-9
# The tracking error repeats every two cycles, up and dn leading by turns, from the third
# cycle on. At tt its worst over cycles 2 and 3 lay within 0.002 mV of the worst over
# cycles 4 to 11, so the run holds two cycles after two skipped.
CYCLES = 4
SKIP = 2
POINTS = 5
WINDOW_EDGE = 0.2
TRIM_NOMINAL = 16
TRIM_CODES = 32
TRIM_STEP = 5e-9
TRIM_SETTLE = 4e-9
TRIM_MAX_STEP = 50e-12
# A third less time than 10 ps in the switching run, whose peaks read 0.4% lower for it at tt
WAVE_MAX_STEP = 20e-12
PRESET_BAND = 5e-3
PRESET_RUN = 300e-9
MIN_RIPPLE = 0.3e-3


# figures

def tracking_errors(time, vctrl, vdum, start):
    """Largest |vdum - vctrl| after `start` for each window point, in volts.

    vctrl and vdum hold one column per point.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    vdum = np.asarray(vdum, dtype=float)
    if vctrl.ndim != 2 or vctrl.shape != vdum.shape or vctrl.shape[0] != time.size:
        raise ValueError("vctrl and vdum must be time by point arrays of one shape")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vdum)) and np.all(np.isfinite(time))):
        raise ValueError("waveforms hold NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples after {start:g} s")
    return np.max(np.abs(vdum[inside] - vctrl[inside]), axis=0)


def mismatch_pct(up, down):
    """Up against dn current, as a share of their mean."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"pump currents must be positive, got {up} and {down}")
    return 100 * (up - down) / ((up + down) / 2)


def dn_up_ratio(up, down):
    """dn current over up current at one code."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"pump currents must be positive, got {up} and {down}")
    return down / up


def table_codes(codes):
    """Lowest and highest trim code of the controller's table."""
    codes = list(codes)
    if not codes or any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) for code in codes):
        raise ValueError("the trim table must hold whole codes")
    if min(codes) < 0 or max(codes) >= TRIM_CODES:
        raise ValueError(f"trim codes must lie in 0 to {TRIM_CODES - 1}")
    return int(min(codes)), int(max(codes))


def run_codes(low, high):
    """Codes the bench runs: the table's lowest, the nominal and the table's highest, once each."""
    return sorted({low, TRIM_NOMINAL, high})


def worst_code(errors):
    """Code whose tracking error is largest, and that error. errors maps code to error."""
    if not errors:
        raise ValueError("no tracking errors")
    values = np.array([float(value) for value in errors.values()])
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("tracking errors must be finite magnitudes")
    code = list(errors)[int(np.argmax(values))]
    return code, float(np.max(values))


def trim_steps_pct(currents):
    """Step from each code to the next, in percent of the lower one."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2 or not np.all(np.isfinite(currents)):
        raise ValueError("need one finite current per code")
    if np.any(currents <= 0):
        raise ValueError("pump currents must be positive")
    return 100 * (currents[1:] / currents[:-1] - 1)


# deck

def window(vdd):
    return np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, POINTS)


def pulse_waves(vdd, start=WAVE_START):
    """PWL points of up and dn: 80 ps aligned pulses, up and dn leading by turns."""
    up, down = [(0, 0)], [(0, 0)]
    for k in range(CYCLES):
        reset = start + (k + 0.5) * T_REF + PULSE
        up_rise = reset - PULSE - (LEAD if k % 2 == 0 else 0)
        down_rise = reset - PULSE - (LEAD if k % 2 == 1 else 0)
        for wave, rise in ((up, up_rise), (down, down_rise)):
            wave += [(rise, 0), (rise + EDGE, vdd), (reset, vdd), (reset + EDGE, 0)]
    return up, down


def pwl(name, node, points, invert=False, vdd=0.0):
    values = " ".join(f"{t:.6g} {(vdd - v) if invert else v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({values})"


def code_levels(code, vdd):
    return [(code >> bit & 1) * vdd for bit in range(5)]


def common_lines(corner, run_dir, title, release=True):
    vdd = corner.vdd
    lines = [f"* {title} at {corner.name}"] + corner.header_lines() + corner.netlist_lines(CELLS, run_dir)
    # the default chgtol of 1e-14 C is above a wire load's charge, and ff_cold stalled on an edge
    lines.append(".option chgtol=1e-16")
    lines += [f"vsup vdd 0 {vdd:g}", "vlow lo 0 0", f"vhigh hi 0 {vdd:g}",
              ".subckt drive in out vdd",
              "Np out in vdd vdd pmos_lvt l=20n nfin=2",
              "Nn out in 0 0 nmos_lvt l=20n nfin=2",
              ".ends"]

    # With release, pd is held for the first nanoseconds so that the bias starts as it does
    # from power-down, and the deck starts with uic. Without it, pd stays low and the run starts
    # from the operating point, which takes gmin stepping.
    pdn = [(0, 0), (PD_RELEASE, 0), (PD_RELEASE + PD_EDGE, vdd)] if release else [(0, vdd)]
    if release:
        lines.append(START_UP_METHOD)
    return lines + [pwl("vpdn", "pdn", pdn),
                    "Npdp pd pdn vdd vdd pmos_lvt l=20n nfin=4",
                    "Npdn pd pdn 0 0 nmos_lvt l=20n nfin=4"]


def wave_deck(corner, run_dir, codes):
    """Bias, pump, buffer and filter at every window point and code, pump switching.

    The copies run side by side, one per code and point, code by code. The run starts from
    the operating point with vctrl, the filter and the dummy held at each point, because a
    start from power-down would cost the bias start in every copy.
    """
    vdd = corner.vdd
    up, down = pulse_waves(vdd)
    lines = common_lines(corner, run_dir, "pump switching over the window", release=False)

    # pulse sources, each driving its own inverter per copy
    lines += [pwl("vupn", "upn", up, True, vdd), pwl("vupp", "upp", up, False, vdd),
              pwl("vdnn", "dnn", down, True, vdd), pwl("vdnp", "dnp", down, False, vdd)]
    for index, code in enumerate(codes):
        trims = " ".join(f"t{bit}_{index}" for bit in range(5))
        for bit, level in enumerate(code_levels(code, vdd)):
            lines.append(f"vt{bit}_{index} t{bit}_{index} 0 {level:g}")
        for offset, point in enumerate(window(vdd)):
            k = index * POINTS + offset
            lines += [f"xdu{k} upn up{k} vdd drive", f"xdub{k} upp upb{k} vdd drive",
                      f"xdd{k} dnn dn{k} vdd drive", f"xddb{k} dnp dnb{k} vdd drive",
                      f"xbias{k} vdd 0 pd iref{k} nbias{k} pbias{k} cgm_bias",
                      f"xcp{k} vdd 0 pd hi lo up{k} upb{k} dn{k} dnb{k} iref{k} vctrl{k} vdum{k} {trims} charge_pump",
                      f"xbuf{k} vdd 0 pd nbias{k} pbias{k} vctrl{k} vdum{k} cp_buffer",
                      f"xlf{k} vctrl{k} 0 loop_filter",
                      f".ic v(vctrl{k})={point:.6g} v(xlf{k}.zero)={point:.6g} v(vdum{k})={point:.6g}"]

    control = [".control",
               f"tran 2p {WAVE_START + CYCLES * T_REF:g} 0 {WAVE_MAX_STEP:g}",
               "wrdata pump_wave.txt " + " ".join(f"v(vctrl{k}) v(vdum{k})" for k in range(len(codes) * POINTS)),
               "echo datring_run_complete", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def trim_deck(corner, run_dir, down_codes):
    """Static pump at mid-window: up current at every code in turn, then dn at each of down_codes."""
    vdd = corner.vdd
    middle = window(vdd)[POINTS // 2]
    lines = common_lines(corner, run_dir, "pump current and trim")
    lines += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
              "xcp vdd 0 pd hi lo up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
              "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
              f"vprobe vctrl 0 {middle:g}"]

    # step k from START + k * TRIM_STEP: up at code k, then dn alone at each of down_codes
    swap = START + TRIM_CODES * TRIM_STEP
    schedule = list(range(TRIM_CODES)) + list(down_codes)
    for bit in range(5):
        levels = [(0.0, (schedule[0] >> bit & 1) * vdd)]
        for step, code in enumerate(schedule[1:], start=1):
            t = START + step * TRIM_STEP
            levels += [(t, levels[-1][1]), (t + EDGE, (code >> bit & 1) * vdd)]
        lines.append(pwl(f"vt{bit}", f"t{bit}", levels))
    lines += [pwl("vup", "up", [(0, vdd), (swap, vdd), (swap + EDGE, 0)]),
              pwl("vupb", "upb", [(0, 0), (swap, 0), (swap + EDGE, vdd)]),
              pwl("vdn", "dn", [(0, 0), (swap, 0), (swap + EDGE, vdd)]),
              pwl("vdnb", "dnb", [(0, vdd), (swap, vdd), (swap + EDGE, 0)]),
              f".ic v(vdum)={middle:g}"]

    # preset from the bottom of the window, pump disabled
    lines += ["xbiasp vdd 0 pd irefp nbiasp pbiasp cgm_bias",
              f"xcpp vdd 0 pd lo hi lo hi lo hi irefp vctrlp vdump {' '.join(['lo'] * 5)} charge_pump",
              "xbufp vdd 0 pd nbiasp pbiasp vctrlp vdump cp_buffer",
              "xlfp vctrlp 0 loop_filter",
              f".ic v(vctrlp)={WINDOW_EDGE:g} v(xlfp.zero)={WINDOW_EDGE:g} v(vdump)={WINDOW_EDGE:g}"]

    # Every figure of this deck is a settled level, so it runs at a coarser step than the
    # switching deck, which keeps the bench near its old run time with the added codes.
    stop = START + len(schedule) * TRIM_STEP
    control = [".control",
               f"tran 5p {max(stop, PRESET_RUN):g} 0 {TRIM_MAX_STEP:g} uic",
               "wrdata pump_trim.txt i(vprobe) v(vctrlp)",
               "echo datring_run_complete", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_currents(run_dir, down_codes):
    """Up current at every trim code and dn current at each of down_codes, in amperes.

    Each is the mean probe current over the last part of its step, positive into vctrl. The dn
    currents come back as positive values in a dict by code.
    """
    down_codes = list(down_codes)
    if not down_codes or len(set(down_codes)) != len(down_codes):
        raise ValueError("the dn codes must be given once each")
    time, values = read_wrdata(Path(run_dir) / "pump_trim.txt", 2)
    current = values[:, 0]
    means = []
    for step in range(TRIM_CODES + len(down_codes)):
        end = START + (step + 1) * TRIM_STEP
        inside = (time >= end - (TRIM_STEP - TRIM_SETTLE)) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise SimulationError(f"no samples for trim step {step}")
        means.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    down = {code: -mean for code, mean in zip(down_codes, means[TRIM_CODES:])}
    return np.array(means[:TRIM_CODES]), down, time, values[:, 1]


def settle_time(time, signal, target, band):
    """First time after which |signal - target| stays within band; inf if it never does."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds NaN or infinite values")
    outside = np.nonzero(np.abs(signal - target) > band)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return float("inf")
    return float(time[outside[-1] + 1])


def run(corner, run_dir):
    run_dir = Path(run_dir)
    # the lowest and highest codes over every index the controller can load, and the nominal
    low, high = table_codes(read_trim_table())
    codes = run_codes(low, high)
    roles = {"low": low, "nominal": TRIM_NOMINAL, "high": high}

    run_deck(trim_deck(corner, run_dir, codes), run_dir, "pump_trim")
    trim, down, time, preset = read_currents(run_dir, codes)
    preset_settle = settle_time(time, preset, corner.vdd / 2, PRESET_BAND)
    if not np.isfinite(preset_settle):
        raise SimulationError(f"preset did not bring vctrl within {1e3 * PRESET_BAND:g} mV of vdd/2")
    run_deck(wave_deck(corner, run_dir, codes), run_dir, "pump_wave")
    time, values = read_wrdata(run_dir / "pump_wave.txt", 2 * POINTS * len(codes))
    start = WAVE_START + SKIP * T_REF
    errors = tracking_errors(time, values[:, 0::2], values[:, 1::2], start)
    by_code = {code: errors[index * POINTS:(index + 1) * POINTS] for index, code in enumerate(codes)}

    # a dead pump would track trivially, so its lead pulses must move vctrl in every copy
    inside = time >= start
    ripple = np.ptp(values[inside][:, 0::2], axis=0)
    if np.min(ripple) < MIN_RIPPLE:
        raise SimulationError(f"vctrl ripple {1e3 * np.min(ripple):.3g} mV, the pump did not switch")
    up = trim[TRIM_NOMINAL]
    icp = (up + down[TRIM_NOMINAL]) / 2

    # the trim law, for the controller's table
    rows = ["code,icp_ua"] + [f"{code},{1e6 * current:.4f}" for code, current in enumerate(trim)]
    (run_dir / "trim.csv").write_text("\n".join(rows) + "\n")
    steps = trim_steps_pct(trim)
    worst, worst_error = worst_code({code: np.max(values) for code, values in by_code.items()})
    figures = {"dummy_error_mv": 1e3 * worst_error, "dummy_error_code": worst}
    for k, error in enumerate(by_code[TRIM_NOMINAL]):
        figures[f"dummy_error_{k}_mv"] = 1e3 * float(error)
    for role, code in roles.items():
        figures[f"code_{role}"] = code
        figures[f"dummy_error_{role}_mv"] = 1e3 * float(np.max(by_code[code]))
        figures[f"dn_up_ratio_{role}"] = dn_up_ratio(trim[code], down[code])
    for role in ("low", "high"):
        for k, error in enumerate(by_code[roles[role]]):
            figures[f"dummy_error_{role}_{k}_mv"] = 1e3 * float(error)
    figures.update({"vctrl_ripple_min_mv": 1e3 * float(np.min(ripple)),
                    "icp_ua": 1e6 * icp,
                    "icp_up_ua": 1e6 * up,
                    "icp_dn_ua": 1e6 * down[TRIM_NOMINAL],
                    "icp_mismatch_pct": mismatch_pct(up, down[TRIM_NOMINAL]),
                    "icp_res_ua": 1e6 * icp * corner.res_scale,
                    "trim_low_ratio": trim[0] / up,
                    "trim_high_ratio": trim[-1] / up,
                    "trim_step_max_pct": float(np.max(steps)),
                    "trim_step_min_pct": float(np.min(steps)),
                    "preset_error_mv": 1e3 * (preset[-1] - corner.vdd / 2),
                    "preset_settle_ns": 1e9 * (preset_settle - PD_RELEASE)})
    return figures


def main():
    return bench_main("pump", __doc__, run)


if __name__ == "__main__":
    sys.exit(main())
