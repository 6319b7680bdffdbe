"""Controller trim table and logic-bench loop values from the characterisation at the corners and crossings."""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from datring.calibration import reachable_bands
from datring.spice import CORNERS, CROSSINGS

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python/datring/tables.py"
CHARACTERISATION = ROOT / "rtl" / "characterisation"
VCO_TABLE = CHARACTERISATION / "vco_tt.csv"
RECORD = CHARACTERISATION / "trim_record.txt"
RTL_INCLUDE = ROOT / "rtl" / "datring_ctrl_table.svh"
CONTROLLER = ROOT / "rtl" / "datring_ctrl.sv"
LOOP_HEADER = ROOT / "benches" / "logic" / "loop_params.h"

CORNER = "tt"
VCO_COLUMNS = ("band", "vctrl_v", "f_ghz", "kvco_ghz_per_v")
POINTS = {**CORNERS, **CROSSINGS}
POINT_COLUMNS = ("name", "value")
POINT_VALUES = ("preset_v", "dn_up_ratio")
PUMP_COLUMNS = ("code", "icp_up_ua")
BAND_COLUMNS = ("band", "f_ghz", "direct")
RING_COLUMNS = ("band", "vctrl_v", "f_ghz")

# band fits over the window
FIT_RUNS = 7
FIT_ORDER = 5
FIT_RESIDUAL = 5e-4
HEADER_LINE = re.compile(r"^# Written by the (\S+) bench at (\S+)$")

BANDS = 16
TRIM_CODES = 32
RATIOS = (12, 14, 16)
INDEX_STRIDE = 16
INDICES = 64
F_REF = 250e6
WINDOW_MARGIN = 0.2
COUNT_CYCLES = 64

# loop values of the loop_filter cell
FILTER_R = 2.95e3
FILTER_C1 = 24.0e-12
FILTER_C2 = 0.24e-12
PATH_DELAY = 150e-12
TARGET_FC = 7.75e6

# bisection bounds for the unity-gain search
F_LOWEST = 1e3
F_HIGHEST = 1e11
BISECTIONS = 200


def characterisation_line(point):
    """First line of a table that the characterisation writes at a point."""
    return f"# Written by the characterisation at {point}"


class TableError(ValueError):
    """A measurement table that can't be read or used."""


@dataclass(frozen=True)
class Filter:
    # read when a Filter is made, so that a test can set the module's values
    r: float = field(default_factory=lambda: FILTER_R)
    c1: float = field(default_factory=lambda: FILTER_C1)
    c2: float = field(default_factory=lambda: FILTER_C2)

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))


@dataclass(frozen=True)
class VcoTable:
    vctrl: np.ndarray
    frequency: np.ndarray
    kvco: np.ndarray


# reading

def _lines(path, bench):
    """Data lines of a table after its header comment, numbered as in the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read the {bench} table ({error.strerror})") from error
    lines = text.splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    match = HEADER_LINE.match(lines[0].strip())
    if not match:
        raise TableError(f"{path}:1: first line must be '# Written by the {bench} bench at {CORNER}'")
    if match.group(1) != bench or match.group(2) != CORNER:
        raise TableError(f"{path}:1: written by the {match.group(1)} bench at {match.group(2)}, "
                         f"expected the {bench} bench at {CORNER}")
    return [(number, line.strip()) for number, line in enumerate(lines[1:], start=2) if line.strip()]


def _fields(path, lines, columns):
    """Fields of each data row under a table's column line, numbered as in the file."""
    if not lines or tuple(lines[0][1].split(",")) != columns:
        raise TableError(f"{path}: column line must be '{','.join(columns)}'")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}: {line!r}")
        rows.append((number, fields))
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


def _rows(path, bench, columns):
    return [(number, _numbers(path, number, fields)) for number, fields in _fields(path, _lines(path, bench), columns)]


def _whole(path, number, value, name, limit):
    if value != int(value) or not 0 <= value < limit:
        raise TableError(f"{path}:{number}: {name} {value:g} is not a whole number from 0 to {limit - 1}")
    return int(value)


def read_vco(path, vdd):
    """f(vctrl) and Kvco of every band on one vctrl grid spanning the control window."""
    bands = {}
    for number, (band, vctrl, f_ghz, kvco) in _rows(path, "vco", VCO_COLUMNS):
        band = _whole(path, number, band, "band", BANDS)
        bands.setdefault(band, []).append((number, vctrl, 1e9 * f_ghz, 1e9 * kvco))
    missing = [band for band in range(BANDS) if band not in bands]
    if missing:
        raise TableError(f"{path}: no rows for band {', '.join(map(str, missing))}")

    grid = np.array([row[1] for row in bands[0]])
    if grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise TableError(f"{path}: band 0's vctrl points must rise, in at least two rows")
    window = (WINDOW_MARGIN, vdd - WINDOW_MARGIN)
    if not np.allclose((grid[0], grid[-1]), window, rtol=0, atol=1e-4):
        raise TableError(f"{path}: vctrl runs from {grid[0]:g} to {grid[-1]:g} V, "
                         f"expected the window {window[0]:g} to {window[1]:g} V")
    frequency = np.zeros((BANDS, grid.size))
    kvco = np.zeros((BANDS, grid.size))
    for band in range(BANDS):
        rows = bands[band]
        points = np.array([row[1] for row in rows])
        if points.size != grid.size or not np.allclose(points, grid, rtol=0, atol=1e-9):
            raise TableError(f"{path}:{rows[0][0]}: band {band} is not on band 0's vctrl points")
        frequency[band] = [row[2] for row in rows]
        kvco[band] = [row[3] for row in rows]
        if np.any(np.diff(frequency[band]) <= 0):
            raise TableError(f"{path}: band {band}'s frequency does not rise with vctrl")
        if np.any(frequency[band] <= 0) or np.any(kvco[band] <= 0):
            raise TableError(f"{path}: band {band} has a frequency or Kvco at or below zero")
    return VcoTable(grid, frequency, kvco)


# loop

def loop_delay(f_ref=F_REF):
    """Sampling delay of half a reference period plus the divider and PFD delay."""
    return 0.5 / f_ref + PATH_DELAY


def open_loop(f, icp, kvco, ratio, delay, loop_filter=None):
    """G(j2πf) = Icp/(2π) · Z · 2π·Kvco/(N·s) · exp(-s·Td)."""
    loop_filter = Filter() if loop_filter is None else loop_filter
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * loop_filter.impedance(s) * 2 * np.pi * kvco / (ratio * s) * np.exp(-s * delay)


def unity_gain(icp, kvco, ratio, delay, loop_filter=None):
    """Frequency where |G| = 1, by bisection in log frequency.

    |G| falls monotonically with frequency for a zero below the pole, so the crossing is unique.
    """
    loop_filter = Filter() if loop_filter is None else loop_filter
    icp = np.asarray(icp, dtype=float)
    low = np.full(icp.shape, math.log(F_LOWEST))
    high = np.full(icp.shape, math.log(F_HIGHEST))

    def above(log_f):
        return np.abs(open_loop(np.exp(log_f), icp, kvco, ratio, delay, loop_filter)) > 1

    if not np.all(above(low)) or np.any(above(high)):
        raise TableError(f"unity-gain frequency outside {F_LOWEST:g} to {F_HIGHEST:g} Hz")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        rising = above(middle)
        low = np.where(rising, middle, low)
        high = np.where(rising, high, middle)
    return np.exp((low + high) / 2)


def phase_margin(f, delay, loop_filter=None):
    """180° plus the phase of G at f, in degrees, counted without wrapping."""
    loop_filter = Filter() if loop_filter is None else loop_filter
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = loop_filter.c1 * loop_filter.c2 / (loop_filter.c1 + loop_filter.c2)
    radians = (np.arctan(omega * loop_filter.r * loop_filter.c1)
               - np.arctan(omega * loop_filter.r * series) - omega * delay)
    return np.degrees(radians)


# characterisation tables

@dataclass(frozen=True)
class BandFit:
    """ln f of one band as a quintic in vctrl, least squares over its direct runs."""
    coefficients: np.ndarray
    worst_residual: float

    def frequency(self, vctrl):
        return np.exp(np.polyval(self.coefficients, vctrl))

    def relative_slope(self, vctrl):
        """Kvco/f in 1/V."""
        return np.polyval(np.polyder(self.coefficients), vctrl)


@dataclass(frozen=True)
class Point:
    """One corner or crossing's measured tables."""
    name: str
    vdd: float
    res_scale: float
    cap_scale: float
    preset: float
    dn_up_ratio: float
    up: np.ndarray
    bands: np.ndarray
    fits: dict

    @property
    def window(self):
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    @property
    def filter(self):
        return Filter(FILTER_R * self.res_scale, FILTER_C1 * self.cap_scale, FILTER_C2 * self.cap_scale)

    @property
    def current(self):
        """Mean of up and dn at every code, dn scaled from the nominal code as the pump bench measures it."""
        return self.up * (1 + self.dn_up_ratio) / 2

    def reachable(self, ratio):
        return reachable_bands(self.bands, ratio, F_REF)


def _characterised(path, point, columns):
    """Rows of a characterisation table, after its first line naming the point."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: can't read the characterisation table ({error.strerror})") from error
    if not lines or lines[0].strip() != characterisation_line(point):
        raise TableError(f"{path}:1: first line must be '{characterisation_line(point)}'")
    body = [(number, line.strip()) for number, line in enumerate(lines[1:], start=2) if line.strip()]
    return _fields(path, body, columns)


def _numbers(path, number, fields):
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise TableError(f"{path}:{number}: not a number in {','.join(fields)!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"{path}:{number}: not a finite number in {','.join(fields)!r}")
    return values


def fit_band(vctrl, frequency, window):
    """Quintic fit of ln f over the window from at least FIT_RUNS direct runs spanning it."""
    vctrl, frequency = np.asarray(vctrl, dtype=float), np.asarray(frequency, dtype=float)
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if vctrl.size < FIT_RUNS or np.any(np.diff(vctrl) <= 0):
        raise TableError(f"need {FIT_RUNS} distinct control voltages, got {vctrl.size}")
    if vctrl[0] > window[0] + 1e-4 or vctrl[-1] < window[1] - 1e-4:
        raise TableError(f"runs from {vctrl[0]:g} to {vctrl[-1]:g} V do not span the window")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise TableError("frequency does not rise with vctrl")
    coefficients = np.polyfit(vctrl, np.log(frequency), FIT_ORDER)
    residual = float(np.max(np.abs(np.exp(np.polyval(coefficients, vctrl)) / frequency - 1)))
    fit = BandFit(coefficients, residual)
    dense = np.linspace(*window, 101)
    if np.any(fit.relative_slope(dense) <= 0):
        raise TableError("the fitted frequency does not rise over the window")
    if residual > FIT_RESIDUAL:
        raise TableError(f"the fit misses a run by {100 * residual:.3f}%")
    return fit


def read_point(folder, name):
    """The four tables that the characterisation writes at one point."""
    if name not in POINTS:
        raise TableError(f"no corner or crossing named {name}")
    corner = POINTS[name]
    folder = Path(folder)

    path = folder / f"{name}_point.csv"
    values = {}
    for number, (key, value) in _characterised(path, name, POINT_COLUMNS):
        values[key] = _numbers(path, number, [value])[0]
    missing = [key for key in POINT_VALUES if key not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    window = (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN)
    if not window[0] < values["preset_v"] < window[1]:
        raise TableError(f"{path}: preset {values['preset_v']:g} V lies outside the window")
    if not 0 < values["dn_up_ratio"] < 2:
        raise TableError(f"{path}: dn to up ratio {values['dn_up_ratio']:g} is not near 1")

    path = folder / f"{name}_pump.csv"
    rows = [(number, _numbers(path, number, fields)) for number, fields in _characterised(path, name, PUMP_COLUMNS)]
    codes = [_whole(path, number, code, "code", TRIM_CODES) for number, (code, _) in rows]
    if codes != list(range(TRIM_CODES)):
        raise TableError(f"{path}: codes must run 0 to {TRIM_CODES - 1} in order, once each")
    up = np.array([1e-6 * icp for _, (_, icp) in rows])
    if up[0] <= 0 or np.any(np.diff(up) <= 0):
        raise TableError(f"{path}: pump current must be positive and rise with the code")

    path = folder / f"{name}_bands.csv"
    rows = [(number, _numbers(path, number, fields)) for number, fields in _characterised(path, name, BAND_COLUMNS)]
    bands = [_whole(path, number, band, "band", BANDS) for number, (band, _, _) in rows]
    if bands != list(range(BANDS)):
        raise TableError(f"{path}: bands must run 0 to {BANDS - 1} in order, once each")
    at_preset = np.array([1e9 * f for _, (_, f, _) in rows])
    if at_preset[0] <= 0 or np.any(np.diff(at_preset) <= 0):
        raise TableError(f"{path}: band frequency must be positive and rise with the band")

    path = folder / f"{name}_ring.csv"
    runs = {}
    for number, fields in _characterised(path, name, RING_COLUMNS):
        band, vctrl, f_ghz = _numbers(path, number, fields)
        runs.setdefault(_whole(path, number, band, "band", BANDS), []).append((vctrl, 1e9 * f_ghz))
    fits = {}
    for band, points in sorted(runs.items()):
        if len(points) < FIT_RUNS:
            continue
        try:
            fits[band] = fit_band([v for v, _ in points], [f for _, f in points], window)
        except TableError as error:
            raise TableError(f"{path}: band {band}: {error}") from error
    point = Point(name, corner.vdd, corner.res_scale, corner.cap_scale, values["preset_v"],
                  values["dn_up_ratio"], up, at_preset, fits)
    for ratio in RATIOS:
        for band in point.reachable(ratio):
            if band not in fits:
                raise TableError(f"{path}: band {band} is reachable at N = {ratio} but has no runs over the window")
    return point


# landings and entries

@dataclass(frozen=True)
class Landing:
    """One way the loop can lock on a band at a point."""
    point: str
    side: int
    vctrl: float
    clipped: bool
    kvco: float


@dataclass(frozen=True)
class Entry:
    ratio: int
    band: int
    landings: tuple
    inherited: tuple
    code: int
    fc: tuple
    phase_margin: tuple


def landing_share(point, band):
    """Half the larger step to a neighbour at preset, plus one 64-cycle count."""
    f = point.bands
    steps = [f[band] / f[band - 1] - 1] if band > 0 else []
    steps += [f[band + 1] / f[band] - 1] if band < BANDS - 1 else []
    return max(steps) / 2 + 1 / COUNT_CYCLES


def lock_at(point, band, target, frequency):
    """vctrl where the band's fit reaches `frequency`, clipped to the window, and Kvco there for a ring at target."""
    fit = point.fits[band]
    low, high = point.window
    if frequency <= fit.frequency(low):
        vctrl, clipped = low, frequency < fit.frequency(low)
    elif frequency >= fit.frequency(high):
        vctrl, clipped = high, frequency > fit.frequency(high)
    else:
        below, above = low, high
        for _ in range(BISECTIONS):
            middle = (below + above) / 2
            below, above = (middle, above) if fit.frequency(middle) < frequency else (below, middle)
        vctrl, clipped = (below + above) / 2, False
    return float(vctrl), bool(clipped), float(target * fit.relative_slope(vctrl))


def landings(point, ratio, band):
    """The lock point, and the lock points with the band landed half a step plus one count off either side.

    A band whose preset frequency lies a share d above the target locks where its curve reads
    f(preset)/(1 + d), and one d below where it reads f(preset)/(1 - d). The curve is scaled
    to reach the target there, so Kvco is the target times the relative slope.
    """
    target = ratio * F_REF
    share = landing_share(point, band)
    at_preset = float(point.fits[band].frequency(point.preset))
    found = []
    for side, frequency in ((0, target), (-1, at_preset / (1 + share)), (1, at_preset / (1 - share))):
        vctrl, clipped, kvco = lock_at(point, band, target, frequency)
        found.append(Landing(point.name, side, vctrl, clipped, kvco))
    return found


def loop_figures(point, landing, ratio, delay):
    """fc at every code and the phase margin at each, for one landing."""
    fc = unity_gain(point.current, landing.kvco, ratio, delay, point.filter)
    return fc, phase_margin(fc, delay, point.filter)


def centre(points, ratio, band, f_ref=F_REF, target_fc=TARGET_FC):
    """The entry for one ratio and band: the code whose worst landing lies nearest target_fc in log.

    The landings are those of every point where a count can reach the band. A band that no
    count reaches takes the landings of its nearest reached band below and above, so it
    keeps their relative slope.
    """
    delay = loop_delay(f_ref)
    by_name = {point.name: point for point in points}
    reached = {b for point in points for b in point.reachable(ratio)}
    if not reached:
        raise TableError(f"no band is reachable at N = {ratio}")
    sources = (band,) if band in reached else tuple(
        b for b in (max((b for b in reached if b < band), default=None),
                    min((b for b in reached if b > band), default=None)) if b is not None)
    found = [landing for b in sources for point in points if b in point.reachable(ratio)
             for landing in landings(point, ratio, b)]
    figures = [loop_figures(by_name[landing.point], landing, ratio, delay) for landing in found]
    fc = np.array([f for f, _ in figures])
    margin = np.array([m for _, m in figures])
    worst = np.max(np.abs(np.log(fc / target_fc)), axis=0)
    code = int(np.argmin(worst))
    return Entry(ratio, band, tuple(found), () if sources == (band,) else sources, code,
                 (float(np.min(fc[:, code])), float(np.max(fc[:, code]))),
                 (float(np.min(margin[:, code])), float(np.max(margin[:, code]))))


def choose(points, f_ref=F_REF, target_fc=TARGET_FC):
    """Every (ratio, band) entry, centred on the points given."""
    return [centre(points, ratio, band, f_ref, target_fc) for ratio in RATIOS for band in range(BANDS)]


def largest_point_step(points):
    """Largest step between adjacent bands at preset over the points, as a share of the lower band."""
    return max(float(np.max(point.bands[1:] / point.bands[:-1] - 1)) for point in points)


def cal_fail_counts(points):
    return math.ceil(COUNT_CYCLES * largest_point_step(points))


def controller_parameter(name, path=CONTROLLER):
    """Default value of one integer parameter of datring_ctrl, read from its source."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read the controller ({error.strerror})") from error
    found = re.findall(rf"\bparameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} definitions of parameter {name}, expected one")
    return int(found[0])


def read_trim_table(path=RTL_INCLUDE):
    """Trim code at every index ndiv*16 + band, read back from the controller's generated include."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: can't read the trim table ({error.strerror})") from error
    codes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.fullmatch(r"\s*6'd(\d+): trim_reset = 5'd(\d+);\s*", line)
        if not match:
            continue
        index, code = int(match.group(1)), int(match.group(2))
        if index in codes or not 0 <= index < len(RATIOS) * INDEX_STRIDE or not 0 <= code < TRIM_CODES:
            raise TableError(f"{path}:{number}: index {index} or code {code} is repeated or out of range")
        codes[index] = code
    missing = [index for index in range(len(RATIOS) * INDEX_STRIDE) if index not in codes]
    if missing:
        raise TableError(f"{path}: no trim code for index {', '.join(map(str, missing))}")
    return [codes[index] for index in range(len(RATIOS) * INDEX_STRIDE)]


# writing

def _display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def source_line(comment, folder, names):
    return (f"{comment} Generated by {GENERATOR} from the characterisation in {_display(folder)} "
            f"at {', '.join(names)}. Do not edit.")


def trim_table(entries):
    """Trim code at every index ndiv*16 + band, 0 where no ratio uses the index."""
    codes = [0] * INDICES
    for entry in entries:
        codes[RATIOS.index(entry.ratio) * INDEX_STRIDE + entry.band] = entry.code
    return codes


def render_rtl(entries, counts, first_line):
    lines = [first_line,
             f"localparam int CAL_FAIL_COUNTS = {counts};",
             "function automatic logic [4:0] trim_reset(input logic [5:0] index);",
             "  case (index)"]
    codes = trim_table(entries)
    for index in range(len(RATIOS) * INDEX_STRIDE):
        lines.append(f"    6'd{index}: trim_reset = 5'd{codes[index]};")
    lines += ["    default: trim_reset = 5'd0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def _number(value):
    text = f"{value:.10g}"
    return text if any(mark in text for mark in ".e") else text + ".0"


def _array(values):
    return "{" + ", ".join(_number(value) for value in values) + "}"


def render_header(table, current, entries, counts, vdd, first_line, f_ref=F_REF, loop_filter=None):
    loop_filter = Filter() if loop_filter is None else loop_filter
    codes = trim_table(entries)
    frequency = ",\n    ".join(_array(row) for row in table.frequency)
    trim = ",\n    ".join("{" + ", ".join(str(codes[mode * INDEX_STRIDE + band]) for band in range(BANDS)) + "}"
                          for mode in range(len(RATIOS)))
    lines = [
        first_line,
        "#pragma once",
        "",
        "// vco bench, f in Hz against vctrl in V",
        f"constexpr int kBands = {BANDS};",
        f"constexpr int kGridPoints = {table.vctrl.size};",
        f"constexpr double kVctrl[kGridPoints] = {_array(table.vctrl)};",
        "constexpr double kFrequency[kBands][kGridPoints] = {",
        f"    {frequency}}};",
        "",
        "// characterisation at tt, pump up current in A at preset",
        f"constexpr int kTrimCodes = {TRIM_CODES};",
        f"constexpr double kPumpCurrent[kTrimCodes] = {_array(current)};",
        "",
        "// supply and control window in V",
        f"constexpr double kVdd = {_number(vdd)};",
        f"constexpr double kWindowLow = {_number(WINDOW_MARGIN)};",
        f"constexpr double kWindowHigh = {_number(round(vdd - WINDOW_MARGIN, 12))};",
        f"constexpr double kPresetVoltage = {_number(round(vdd / 2, 12))};",
        "",
        "// loop filter in ohm and F, reference in Hz",
        f"constexpr double kFilterR = {_number(loop_filter.r)};",
        f"constexpr double kFilterC1 = {_number(loop_filter.c1)};",
        f"constexpr double kFilterC2 = {_number(loop_filter.c2)};",
        f"constexpr double kReferenceHz = {_number(f_ref)};",
        "",
        "// controller reset values, trim indexed [ndiv][band]",
        f"constexpr int kCalFailCounts = {counts};",
        "constexpr int kTrim[3][kBands] = {",
        f"    {trim}}};",
    ]
    return "\n".join(lines) + "\n"


def _range(values, scale, digits):
    return f"{values[0] * scale:.{digits}f} to {values[1] * scale:.{digits}f}"


def record(points, entries, counts):
    """Every entry with the points and landings it was centred on."""
    by_name = {point.name: point for point in points}
    delay = loop_delay()
    lines = []
    for point in points:
        reach = "; ".join(f"N = {ratio}: {', '.join(map(str, point.reachable(ratio)))}" for ratio in RATIOS)
        lines.append(f"point {point.name}: vdd {point.vdd:g} V, R x{point.res_scale:g}, C x{point.cap_scale:g}, "
                     f"preset {point.preset:.4f} V, dn/up {point.dn_up_ratio:.4f}, reachable bands {reach}")
    lines.append(f"largest band step at preset {100 * largest_point_step(points):.3f}%, "
                 f"CAL_FAIL_COUNTS = ceil(64 x step) = {counts}")
    lines += ["", by_point(points, entries), ""]
    lines.append(" N band code  fc MHz          PM deg        centred on")
    for entry in entries:
        source = "" if not entry.inherited else f" (no landing, from band {' and '.join(map(str, entry.inherited))})"
        lines.append(f"{entry.ratio:2d} {entry.band:4d} {entry.code:4d}  {_range(entry.fc, 1e-6, 3):14s}  "
                     f"{_range(entry.phase_margin, 1, 2):12s}  "
                     f"{', '.join(sorted({landing.point for landing in entry.landings}))}{source}")
        for landing in entry.landings:
            point = by_name[landing.point]
            fc = float(unity_gain(point.current[entry.code], landing.kvco, entry.ratio, delay, point.filter))
            side = {0: "lock", -1: "fast", 1: "slow"}[landing.side]
            mark = " clipped" if landing.clipped else ""
            lines.append(f"        {landing.point:8s} {side:4s} vctrl {landing.vctrl:.4f} V  "
                         f"Kvco {landing.kvco / 1e9:.4f} GHz/V  Icp {point.current[entry.code] * 1e6:6.2f} uA  "
                         f"fc {fc / 1e6:6.3f} MHz  PM {float(phase_margin(fc, delay, point.filter)):5.2f} deg{mark}")
    return "\n".join(lines) + "\n"


def by_point(points, entries):
    """Each point's reachable bands with their codes and the loop figures at that point's landings."""
    delay = loop_delay()
    codes = {(entry.ratio, entry.band): entry.code for entry in entries}
    lines = [" point    N band code  Icp uA  fc at lock  fc MHz over the landings  PM deg"]
    for point in points:
        for ratio in RATIOS:
            for band in point.reachable(ratio):
                code = codes[(ratio, band)]
                found = landings(point, ratio, band)
                fc = [float(unity_gain(point.current[code], landing.kvco, ratio, delay, point.filter))
                      for landing in found]
                margin = [float(phase_margin(f, delay, point.filter)) for f in fc]
                lines.append(f" {point.name:8s}{ratio:2d} {band:4d} {code:4d}  {point.current[code] * 1e6:6.2f}  "
                             f"{fc[0] / 1e6:7.3f}     {min(fc) / 1e6:6.3f} to {max(fc) / 1e6:6.3f}        "
                             f"{min(margin):5.2f} to {max(margin):5.2f}")
    return "\n".join(lines)


def summary(points, entries):
    lines = [by_point(points, entries)]
    for ratio in RATIOS:
        reached = [entry for entry in entries if entry.ratio == ratio and not entry.inherited]
        lines.append(f"N = {ratio}: fc {min(e.fc[0] for e in reached) / 1e6:.3f} to "
                     f"{max(e.fc[1] for e in reached) / 1e6:.3f} MHz, phase margin "
                     f"{min(e.phase_margin[0] for e in reached):.2f} to {max(e.phase_margin[1] for e in reached):.2f} deg "
                     f"over the reachable bands {', '.join(str(e.band) for e in reached)}")
    return "\n".join(lines)


def read_points(folder=CHARACTERISATION, names=tuple(POINTS)):
    return [read_point(folder, name) for name in names]


def generate(folder=CHARACTERISATION, vco_path=VCO_TABLE, names=tuple(POINTS)):
    """Text of the RTL include, the loop header and the record, and the summary."""
    points = read_points(folder, names)
    typical = next((point for point in points if point.name == CORNER), None)
    if typical is None:
        raise TableError(f"the logic bench's loop values need the characterisation at {CORNER}")
    table = read_vco(vco_path, typical.vdd)
    entries = choose(points)
    counts = cal_fail_counts(points)
    rtl = render_rtl(entries, counts, source_line("//", folder, names))
    header = render_header(table, typical.up, entries, counts, typical.vdd,
                           f"// Generated by {GENERATOR} from {_display(vco_path)} and the characterisation "
                           f"in {_display(folder)} at {', '.join(names)}. Do not edit.")
    text = source_line("#", folder, names) + "\n" + record(points, entries, counts)
    return rtl, header, text, summary(points, entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the controller's trim table and the logic bench's loop values")
    parser.add_argument("--characterisation", default=CHARACTERISATION, help="folder of the characterisation tables")
    parser.add_argument("--vco", default=VCO_TABLE, help="vco bench table at tt")
    parser.add_argument("--rtl", default=RTL_INCLUDE, help="SystemVerilog include to write")
    parser.add_argument("--header", default=LOOP_HEADER, help="C++ header to write")
    parser.add_argument("--record", default=RECORD, help="record of every entry to write")
    parser.add_argument("--points", default=",".join(POINTS), help="corners and crossings to centre on")
    args = parser.parse_args(argv)
    try:
        rtl, header, text, report = generate(args.characterisation, args.vco, tuple(args.points.split(",")))
    except TableError as error:
        print(f"error: {error}")
        return 2
    for path, content in ((args.rtl, rtl), (args.header, header), (args.record, text)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    print(report)
    print(f"wrote {_display(args.rtl)}, {_display(args.header)} and {_display(args.record)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
