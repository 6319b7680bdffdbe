"""Controller trim table and logic-bench loop values from the vco and pump benches at tt."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from datring.spice import CORNERS

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "python/datring/tables.py"
VCO_TABLE = ROOT / "rtl" / "characterisation" / "vco_tt.csv"
PUMP_TABLE = ROOT / "rtl" / "characterisation" / "pump_trim_tt.csv"
RTL_INCLUDE = ROOT / "rtl" / "datring_ctrl_table.svh"
LOOP_HEADER = ROOT / "benches" / "logic" / "loop_params.h"

CORNER = "tt"
VCO_COLUMNS = ("band", "vctrl_v", "f_ghz", "kvco_ghz_per_v")
PUMP_COLUMNS = ("code", "icp_ua")
HEADER_LINE = re.compile(r"^# Written by the (\S+) bench at (\S+)$")

BANDS = 16
TRIM_CODES = 32
RATIOS = (12, 14, 16)
INDEX_STRIDE = 16
INDICES = 64
F_REF = 250e6
WINDOW_MARGIN = 0.2
COUNT_CYCLES = 64

# loop values, as in the architecture's section Loop values
FILTER_R = 12.55e3
FILTER_C1 = 9.0e-12
FILTER_C2 = 0.30e-12
PATH_DELAY = 150e-12
TARGET_FC = 7.75e6

# bisection bounds for the unity-gain search
F_LOWEST = 1e3
F_HIGHEST = 1e11
BISECTIONS = 200


class TableError(ValueError):
    """A measurement table that can't be read or used."""


@dataclass(frozen=True)
class Filter:
    r: float = FILTER_R
    c1: float = FILTER_C1
    c2: float = FILTER_C2

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))


@dataclass(frozen=True)
class VcoTable:
    vctrl: np.ndarray
    frequency: np.ndarray
    kvco: np.ndarray


@dataclass(frozen=True)
class Entry:
    ratio: int
    band: int
    vctrl: float
    clipped: bool
    kvco: float
    code: int
    icp: float
    fc: float
    phase_margin: float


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


def _rows(path, bench, columns):
    lines = _lines(path, bench)
    if not lines or tuple(lines[0][1].split(",")) != columns:
        raise TableError(f"{path}: column line must be '{','.join(columns)}'")
    rows = []
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}: {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: not a number in {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: not a finite number in {line!r}")
        rows.append((number, values))
    if not rows:
        raise TableError(f"{path}: no data rows")
    return rows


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


def read_pump(path):
    """Pump up current in A for every trim code."""
    rows = _rows(path, "pump", PUMP_COLUMNS)
    codes = [_whole(path, number, code, "code", TRIM_CODES) for number, (code, _) in rows]
    if codes != list(range(TRIM_CODES)):
        raise TableError(f"{path}: codes must run 0 to {TRIM_CODES - 1} in order, once each")
    current = np.array([1e-6 * icp for _, (_, icp) in rows])
    if current[0] <= 0 or np.any(np.diff(current) <= 0):
        raise TableError(f"{path}: pump current must be positive and rise with the code")
    return current


# loop

def loop_delay(f_ref=F_REF):
    """Sampling delay of half a reference period plus the divider and PFD delay."""
    return 0.5 / f_ref + PATH_DELAY


def open_loop(f, icp, kvco, ratio, delay, loop_filter=Filter()):
    """G(j2πf) = Icp/(2π) · Z · 2π·Kvco/(N·s) · exp(-s·Td)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp / (2 * np.pi) * loop_filter.impedance(s) * 2 * np.pi * kvco / (ratio * s) * np.exp(-s * delay)


def unity_gain(icp, kvco, ratio, delay, loop_filter=Filter()):
    """Frequency where |G| = 1, by bisection in log frequency.

    |G| falls monotonically with frequency for a zero below the pole, so the crossing is unique.
    """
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


def phase_margin(f, delay, loop_filter=Filter()):
    """180° plus the phase of G at f, in degrees, counted without wrapping."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    series = loop_filter.c1 * loop_filter.c2 / (loop_filter.c1 + loop_filter.c2)
    radians = (np.arctan(omega * loop_filter.r * loop_filter.c1)
               - np.arctan(omega * loop_filter.r * series) - omega * delay)
    return np.degrees(radians)


def lock_point(table, band, target):
    """vctrl where the band runs at target (clipped to the window) and Kvco there."""
    frequency = table.frequency[band]
    clipped = not frequency[0] <= target <= frequency[-1]
    vctrl = float(np.interp(target, frequency, table.vctrl))
    return vctrl, clipped, float(np.interp(vctrl, table.vctrl, table.kvco[band]))


def choose(table, current, f_ref=F_REF, target_fc=TARGET_FC, loop_filter=Filter()):
    """The trim code whose unity-gain frequency is nearest target_fc, for every ratio and band."""
    delay = loop_delay(f_ref)
    entries = []
    for ratio in RATIOS:
        for band in range(BANDS):
            vctrl, clipped, kvco = lock_point(table, band, ratio * f_ref)
            fc = unity_gain(current, kvco, ratio, delay, loop_filter)
            code = int(np.argmin(np.abs(fc - target_fc)))
            entries.append(Entry(ratio, band, vctrl, clipped, kvco, code, float(current[code]),
                                 float(fc[code]), float(phase_margin(fc[code], delay, loop_filter))))
    return entries


def largest_step(table, vdd):
    """Largest step between adjacent bands at mid-window, as a share of the lower band."""
    middle = np.array([np.interp(vdd / 2, table.vctrl, f) for f in table.frequency])
    steps = np.diff(middle) / middle[:-1]
    if np.any(steps <= 0):
        band = int(np.argmax(steps <= 0))
        raise TableError(f"band {band + 1} runs no faster than band {band} at mid-window")
    return float(np.max(steps))


def cal_fail_counts(table, vdd):
    return math.ceil(COUNT_CYCLES * largest_step(table, vdd))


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


def source_line(comment, vco_path, pump_path):
    pump = Path(pump_path).name if Path(pump_path).parent == Path(vco_path).parent else _display(pump_path)
    return f"{comment} Generated by {GENERATOR} from {_display(vco_path)} and {pump}. Do not edit."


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


def render_header(table, current, entries, counts, vdd, first_line, f_ref=F_REF, loop_filter=Filter()):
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
        "// pump bench, up current in A",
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


def summary(entries, table, vdd):
    lines = [" N band  vctrl V  Kvco GHz/V  code  Icp uA  fc MHz  PM deg"]
    for entry in entries:
        mark = " clipped" if entry.clipped else ""
        lines.append(f"{entry.ratio:2d} {entry.band:4d}  {entry.vctrl:7.4f}  {entry.kvco / 1e9:10.4f}  "
                     f"{entry.code:4d}  {entry.icp * 1e6:6.2f}  {entry.fc / 1e6:6.3f}  {entry.phase_margin:6.2f}{mark}")
    for ratio in RATIOS:
        chosen = [entry for entry in entries if entry.ratio == ratio]
        fc = [entry.fc / 1e6 for entry in chosen]
        lines.append(f"N = {ratio}: fc {min(fc):.3f} to {max(fc):.3f} MHz, "
                     f"phase margin {min(entry.phase_margin for entry in chosen):.2f} to "
                     f"{max(entry.phase_margin for entry in chosen):.2f} deg, "
                     f"{sum(entry.clipped for entry in chosen)} bands clipped to the window")
    step = largest_step(table, vdd)
    lines.append(f"largest band step at mid-window {100 * step:.3f}%, "
                 f"CAL_FAIL_COUNTS = ceil(64 x {step:.5f}) = {math.ceil(COUNT_CYCLES * step)}")
    return "\n".join(lines)


def generate(vco_path=VCO_TABLE, pump_path=PUMP_TABLE, vdd=None):
    """Text of the RTL include and the loop header, and the summary."""
    vdd = CORNERS[CORNER].vdd if vdd is None else vdd
    table = read_vco(vco_path, vdd)
    current = read_pump(pump_path)
    entries = choose(table, current)
    counts = cal_fail_counts(table, vdd)
    rtl = render_rtl(entries, counts, source_line("//", vco_path, pump_path))
    header = render_header(table, current, entries, counts, vdd, source_line("//", vco_path, pump_path))
    return rtl, header, summary(entries, table, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the controller's trim table and the logic bench's loop values")
    parser.add_argument("--vco", default=VCO_TABLE, help="vco bench table at tt")
    parser.add_argument("--pump", default=PUMP_TABLE, help="pump bench trim table at tt")
    parser.add_argument("--rtl", default=RTL_INCLUDE, help="SystemVerilog include to write")
    parser.add_argument("--header", default=LOOP_HEADER, help="C++ header to write")
    args = parser.parse_args(argv)
    try:
        rtl, header, report = generate(args.vco, args.pump)
    except TableError as error:
        print(f"error: {error}")
        return 2
    for path, text in ((args.rtl, rtl), (args.header, header)):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    print(report)
    print(f"wrote {_display(args.rtl)} and {_display(args.header)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
