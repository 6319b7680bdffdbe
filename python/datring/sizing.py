"""Modified conjugate-gradient sizing of the ring stage on whole fins.

The search follows the modified conjugate-gradient method of "Design of a P4VT-Optimal
Nano-CMOS Voltage Controlled Oscillator" (Algorithms 1 and 2). The objective is a scalar with
penalty terms: ring power at 4 GHz over its start value, plus a squared hinge for each
constraint. Steps along the conjugate direction are rounded to
whole fins and held inside the bounds.
"""
import math
import re
from dataclasses import dataclass

import numpy as np

from .netlist import NetlistError

# sized variables, in search order
NAMES = ("core_fins", "starve_fins")

# Devices of ring_stage that each variable sizes, by instance name as xschem writes it
# (a vector's first element gets an extra N). The band switches follow the starving units,
# so that a switched leg stays one unit. Keepers, the cross-coupled pair and the latch
# breaker keep their sizes.
GROUPS = {
    "core_fins": re.compile(r"^N+c[pn][ab]\[\d+\]$", re.IGNORECASE),
    "starve_fins": re.compile(r"^N+(s[pn][ab]\[\d+\]|[kw][pn][ab]\d.*)$", re.IGNORECASE),
}
# devices a group must find: 4 core units a side and inverter, 13 always-on units and
# 15 switched legs of unit and switch a side and inverter
GROUP_COUNTS = {"core_fins": 16, "starve_fins": 4 * (13 + 2 * 15)}

NFIN = re.compile(r"\bnfin\s*=\s*\d+\b", re.IGNORECASE)


class SizingError(ValueError):
    pass


def resize(text, sizes):
    """Copy of a ring_stage netlist with each group's devices at its fin count."""
    unknown = set(sizes) - set(GROUPS)
    if unknown:
        raise SizingError(f"unknown sized variables {sorted(unknown)}")
    counts = dict.fromkeys(sizes, 0)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields:
            for name, value in sizes.items():
                if GROUPS[name].match(fields[0]):
                    if int(value) != value or value < 1:
                        raise SizingError(f"{name} = {value} is not a whole number of fins")
                    if not NFIN.search(line):
                        raise NetlistError(f"{fields[0]} has no nfin")
                    line = NFIN.sub(f"nfin={int(value)}", line)
                    counts[name] += 1
        lines.append(line)
    for name, found in counts.items():
        if found != GROUP_COUNTS[name]:
            raise NetlistError(f"{name} sizes {found} devices, the ring stage has {GROUP_COUNTS[name]}")
    return "\n".join(lines) + "\n"


# Algorithm 1, one step

def step_length(direction, gradient, curvature):
    """t* = -s'g / s'Bs, with s'Bs given as the curvature along s."""
    slope = float(np.dot(direction, gradient))
    if not math.isfinite(curvature) or curvature <= 0:
        raise SizingError(f"curvature {curvature} along the direction is not positive")
    return -slope / curvature


def norm_ratio(gradient_new, gradient, direction):
    """h_k = g1'(g1 - g0) / s'(g1 - g0), the modified norm ratio of Algorithm 1."""
    change = np.asarray(gradient_new, float) - np.asarray(gradient, float)
    below = float(np.dot(direction, change))
    if below == 0:
        return 0.0
    return float(np.dot(gradient_new, change)) / below


def next_direction(gradient_new, gradient, direction):
    """s1 = -g1 + h s0. A ratio below zero restarts along steepest descent."""
    ratio = max(0.0, norm_ratio(gradient_new, gradient, direction))
    return -np.asarray(gradient_new, float) + ratio * np.asarray(direction, float)


def project(point, low, high):
    """A point rounded to whole units and held inside the bounds."""
    point = np.asarray(point, float)
    if not np.all(np.isfinite(point)):
        raise SizingError(f"point {point} is not finite")
    return np.clip(np.rint(point), low, high).astype(int)


def curvature_from_line(base, slope, samples):
    """s'Bs from objective samples along s, on a parabola through the base with the given slope.

    samples are (t, q(x + t s)). Least squares over the samples of q - q0 - t slope = t^2 c / 2.
    """
    if not samples:
        raise SizingError("no line samples")
    t = np.array([s for s, _ in samples], float)
    q = np.array([v for _, v in samples], float)
    if not np.all(np.isfinite(q)) or not math.isfinite(base) or np.any(t == 0):
        raise SizingError("a line sample is missing or not finite")
    residual = q - base - t * slope
    return float(2 * np.sum(residual * t ** 2) / np.sum(t ** 4))


# objective

@dataclass
class Goals:
    """The objective set and its constraints, at the worst corner."""
    target_hz: float
    tolerance: float
    power_start_w: float
    units_max: float
    fine_min: float
    coverage_min_hz: float
    sigma_budget_ps: float


NEEDED = ("power_4g", "units_4g", "fine", "f15_top", "sigma_ps")


def constraint_terms(figures, goals):
    """Relative shortfall of each constraint, zero when met.

    reach: the units that 4 GHz needs at mid-window fit in the top band.
    """
    return {
        "reach": max(0.0, figures["units_4g"] / goals.units_max - 1),
        "fine": max(0.0, 1 - figures["fine"] / goals.fine_min),
        "coverage": max(0.0, 1 - figures["f15_top"] / goals.coverage_min_hz),
        "sigma": max(0.0, figures["sigma_ps"] / goals.sigma_budget_ps - 1),
    }


def objective(figures, goals):
    """Power at 4 GHz over its start value plus a squared penalty for each constraint's shortfall
    over the tolerance."""
    missing = [key for key in NEEDED if key not in figures]
    if missing:
        raise SizingError(f"no figures {missing}")
    values = [figures[key] for key in NEEDED]
    if not all(math.isfinite(value) for value in values) or figures["power_4g"] <= 0 or figures["units_4g"] <= 0:
        raise SizingError(f"figures not usable: {dict(zip(NEEDED, values))}")
    penalty = sum((term / goals.tolerance) ** 2 for term in constraint_terms(figures, goals).values())
    return figures["power_4g"] / goals.power_start_w + penalty


def at_target(f_mid, power, units, target):
    """Units and ring power at the target frequency, from a run on a band with `units` units.

    The starving current is the units times the unit current, so frequency and ring power
    scale with the units at a fixed unit current.
    """
    if not (f_mid > 0 and power > 0 and units > 0):
        raise SizingError(f"run figures not usable: f {f_mid}, power {power}, units {units}")
    share = target / f_mid
    return units * share, power * share


def spacing_sigma(units, budget_ps, units_budget):
    """Ring stage spacing sigma, the budget scaled by the root of the unit count at 4 GHz."""
    if not units > 0:
        raise SizingError(f"unit count {units} is not positive")
    return budget_ps * math.sqrt(units_budget / units)


def met(figures, goals):
    """Every constraint met, the objective set's side of the paper's stopping test."""
    return not any(constraint_terms(figures, goals).values())
