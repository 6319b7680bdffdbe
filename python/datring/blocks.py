"""Block measurements behind the loop model: pump currents, PFD timing and filter values."""
import numpy as np

from datring import model
from datring.ring_fit import T_REF, TOLERATED, TRIM_MID, clock_pwl, control, deck, level_value, supply, trim_lines
from datring.spice import SimulationError, measures, run_deck
from datring.tables import TRIM_CODES

TRIM_NOMINAL = TRIM_MID

# vctrl held this far above the preset gives the preset switch's resistance
PRESET_PULL = 20e-3

# PFD timing, from aligned edges and from ref leading
PFD_LEAD = 100e-12
PFD_RUN = 8e-9

# filter admittance far below and far above its zero
FILTER_LOW = 1.0
FILTER_HIGH = 1e11


def pump_currents(corner, run_dir, vctrl, preset=None):
    """Up current at every trim code and dn current at the nominal code, with vctrl held.

    Given the preset voltage, also the preset switch's resistance, from vctrl held
    PRESET_PULL above it.
    """
    vdd = corner.vdd
    body = supply(vdd) + control("pd", "pd", 0) + control("cpen", "cp_en", f"{vdd:g}")
    body += control("preset", "preset", 0) + trim_lines(0, vdd)
    body += control("up", "up", f"{vdd:g}") + control("upb", "upb", 0)
    body += control("dn", "dn", 0) + control("dnb", "dnb", f"{vdd:g}")
    body += ["xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             f"vprobe vctrl 0 {vctrl:.6g}"]
    controls = []
    for code in range(TRIM_CODES):
        controls += [f"alter vt{k} dc={level_value((code >> k) & 1, vdd)}" for k in range(5)]
        controls += ["op", f"let up{code} = i(vprobe)", f"print up{code}"]
    controls += [f"alter vt{k} dc={level_value((TRIM_NOMINAL >> k) & 1, vdd)}" for k in range(5)]
    controls += ["alter vup dc=0", f"alter vupb dc={vdd:g}", f"alter vdn dc={vdd:g}", "alter vdnb dc=0",
                 "op", "let down = -i(vprobe)", "print down"]

    # preset switch, pump off
    if preset is not None:
        controls += ["alter vdn dc=0", f"alter vdnb dc={vdd:g}", "alter vcpen dc=0", f"alter vpreset dc={vdd:g}",
                     f"alter vprobe dc={preset + PRESET_PULL:.6g}", "op", "let pull = -i(vprobe)", "print pull"]
    text = deck("pump currents", corner, run_dir, body, controls)
    found = measures(run_deck(text, run_dir, "pump", tolerate=TOLERATED))
    missing = [f"up{code}" for code in range(TRIM_CODES) if f"up{code}" not in found]
    missing += [name for name in ("down", "pull") if name not in found and (name == "down" or preset is not None)]
    if missing:
        raise SimulationError("the pump run printed no " + ", ".join(missing))
    up = np.array([found[f"up{code}"] for code in range(TRIM_CODES)])
    if np.any(up <= 0) or found["down"] <= 0:
        raise SimulationError("the pump's up or dn current is not positive")
    blocks = {"icp_up": up, "icp_dn": found["down"]}
    if preset is not None:
        if found["pull"] <= 0:
            raise SimulationError("the preset switch pulls vctrl away from the preset")
        blocks["preset_ron"] = PRESET_PULL / found["pull"]
    return blocks


def pfd_timing(corner, run_dir, preset):
    """Ref edge to up, and the reset pulse of up and dn at aligned edges, on the transistor pfd.

    The pfd drives the pump, bias and buffer as in the macro, vctrl held at preset. Edges
    come through 100 Ω with 20 ps edges: aligned at 2 ns, ref leading by PFD_LEAD at 6 ns.
    """
    vdd = corner.vdd
    ref = clock_pwl([2e-9, 6e-9], vdd)
    fb = clock_pwl([2e-9, 6e-9 + PFD_LEAD], vdd)
    body = supply(vdd) + control("pd", "pd", 0) + control("cpen", "cp_en", f"{vdd:g}")
    body += control("preset", "preset", 0) + trim_lines(TRIM_NOMINAL, vdd)
    body += [f"vref ref_drive 0 {ref}", "rref ref_drive ref 100",
             f"vfb fb_drive 0 {fb}", "rfb fb_drive fb 100",
             "xpfd vdd 0 cp_en ref fb up upb dn dnb pfd",
             "xbias vdd 0 pd iref nbias pbias cgm_bias",
             "xcp vdd 0 pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump",
             "xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer",
             f"vprobe vctrl 0 {preset:.6g}"]
    half = f"{vdd / 2:g}"
    controls = [f"tran 1p {PFD_RUN:g} 0 2p uic",
                f"meas tran aligned_up_rise when v(up)={half} rise=1 from=1.5n",
                f"meas tran aligned_up_fall when v(up)={half} fall=1 from=1.5n",
                f"meas tran aligned_dn_rise when v(dn)={half} rise=1 from=1.5n",
                f"meas tran aligned_dn_fall when v(dn)={half} fall=1 from=1.5n",
                f"meas tran lead_ref when v(ref)={half} rise=1 from=5.5n",
                f"meas tran lead_up when v(up)={half} rise=1 from=5.5n"]
    text = deck("pfd timing", corner, run_dir, body, controls)
    found = measures(run_deck(text, run_dir, "pfd", tolerate=TOLERATED))
    try:
        width = ((found["aligned_up_fall"] - found["aligned_up_rise"])
                 + (found["aligned_dn_fall"] - found["aligned_dn_rise"])) / 2
        delay = found["lead_up"] - found["lead_ref"]
    except KeyError as error:
        raise SimulationError(f"the pfd run printed no {error}") from error
    if not 0 < width < T_REF / 4 or not 0 < delay < T_REF / 4:
        raise SimulationError(f"pfd reset pulse {width:g} s or delay {delay:g} s out of range")
    return delay, width


def filter_values(corner, run_dir):
    """R, C1 and C2 of the loop_filter cell at the corner, from two AC points."""
    body = ["vprobe vctrl 0 dc 0 ac 1", "xlf vctrl 0 loop_filter"]
    controls = []
    for name, f in (("low", FILTER_LOW), ("high", FILTER_HIGH)):
        controls += [f"ac lin 1 {f:g} {f:g}", f"let yr_{name} = -real(i(vprobe))",
                     f"let yi_{name} = -imag(i(vprobe))", f"print yr_{name} yi_{name}"]
    text = deck("loop filter", corner, run_dir, body, controls, cells=["loop_filter"])
    found = measures(run_deck(text, run_dir, "filter"))
    try:
        low = complex(found["yr_low"], found["yi_low"])
        high = complex(found["yr_high"], found["yi_high"])
    except KeyError as error:
        raise SimulationError(f"the filter run printed no {error}") from error
    return model.filter_from_admittance(FILTER_LOW, low, FILTER_HIGH, high)


def pump_average(blocks, code):
    """Mean of up and dn at a trim code, dn scaled from the nominal code."""
    up = blocks["icp_up"][code]
    return (up + up * blocks["icp_dn"] / blocks["icp_up"][TRIM_NOMINAL]) / 2
