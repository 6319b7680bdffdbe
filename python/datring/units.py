"""Starving units of the ring stage, counted from its netlist.

A starving unit is a transistor whose gate is a starving bias port (vbn or vbp). It is always
on when its other end is a starving rail itself, and switched when a band switch (gate on a
band port bK or bbK) joins it to the rail. A band-gated device from a leg's node to a supply
is the leg's keeper and is not counted. Units are counted per rail, and the units that
conduct at a band code are the fewest over the rails, since the weakest position sets the
spacing. The frequency of each band at mid-window then picks the band nearest a target.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .netlist import NetlistError, parse

ROOT = Path(__file__).resolve().parents[2]
BIAS_PORTS = ("vbn", "vbp")
SUPPLY_PORTS = ("vdd", "vss")
BAND_PORT = re.compile(r"^(b|bb)(\d+)$", re.IGNORECASE)


@dataclass
class Rail:
    """One starving rail: its always-on units and its switched units by band bit."""
    name: str
    always_on: int = 0
    # (bit, conducts when the bit is set) -> units
    switched: dict = field(default_factory=dict)

    def units(self, code):
        count = self.always_on
        for (bit, when_set), units in self.switched.items():
            if bool((code >> bit) & 1) == when_set:
                count += units
        return count


@dataclass
class UnitCount:
    rails: dict

    @property
    def always_on(self):
        return min(rail.always_on for rail in self.rails.values())

    def units(self, code):
        """Units that conduct at a band code, the fewest over the rails."""
        if code < 0:
            raise ValueError(f"band code {code} is negative")
        return min(rail.units(code) for rail in self.rails.values())


def subcircuit(text, name):
    """The lines of one subcircuit, from a file of several or from an xschem leaf."""
    start = re.compile(rf"^\s*(\*\*)?\.subckt\s+{re.escape(name)}(\s|$)", re.IGNORECASE)
    end = re.compile(r"^\s*(\*\*)?\.ends\b", re.IGNORECASE)
    lines, inside = [], False
    for line in text.splitlines():
        if not inside and start.match(line):
            inside = True
        if inside:
            lines.append(line)
            if end.match(line):
                return "\n".join(lines) + "\n"
    if inside:
        raise NetlistError(f"subcircuit {name} has no end")
    raise NetlistError(f"no subcircuit {name}")


def _polarity(model):
    model = model.lower()
    if model.startswith("nmos") or model.startswith("nfet"):
        return "n"
    if model.startswith("pmos") or model.startswith("pfet"):
        return "p"
    raise NetlistError(f"transistor model {model} is neither n nor p")


def count(text, name="ring_stage"):
    """Units of each starving rail of a subcircuit."""
    cell = parse(subcircuit(text, name))
    supplies = {port for port in cell.ports if port.lower() in SUPPLY_PORTS}
    transistors = [device for device in cell.devices if device.kind == "n"]

    def gate_kind(device):
        gate = device.nets[1]
        if gate.lower() in BIAS_PORTS:
            return "unit"
        return "switch" if BAND_PORT.match(gate) else "other"

    # A rail is a node that some other device (the stage's core) uses. A unit behind a
    # switch sits on a node that holds only units and switches.
    used = set()
    for device in transistors:
        if gate_kind(device) == "other":
            used.update(device.nets)
    behind = {}
    for device in transistors:
        if gate_kind(device) != "switch":
            continue
        drain, gate, source, _ = device.nets
        # a keeper holds an open leg's node at a supply and carries no starving current
        if drain in supplies or source in supplies:
            continue
        rails = [net for net in (drain, source) if net in used]
        if len(rails) != 1:
            raise NetlistError(f"band switch {device.name} does not join one node to one rail")
        node = source if rails[0] == drain else drain
        found = BAND_PORT.match(gate)
        complement = found.group(1).lower() == "bb"
        # an n switch conducts with its gate high, a p switch with it low
        when_set = (_polarity(device.model) == "n") != complement
        behind.setdefault(node, []).append((rails[0], int(found.group(2)), when_set))

    rails = {}
    for device in transistors:
        if gate_kind(device) != "unit":
            continue
        drain, _, source, _ = device.nets
        ends = [net for net in (drain, source) if net not in supplies]
        if len(ends) != 1:
            raise NetlistError(f"starving unit {device.name} does not sit between a supply and one node")
        node = ends[0]
        if node in behind:
            if len(behind[node]) != 1:
                raise NetlistError(f"starving unit {device.name} has {len(behind[node])} switches")
            rail, bit, when_set = behind[node][0]
            entry = rails.setdefault(rail, Rail(rail))
            entry.switched[(bit, when_set)] = entry.switched.get((bit, when_set), 0) + 1
        elif node in used:
            rails.setdefault(node, Rail(node)).always_on += 1
        else:
            raise NetlistError(f"starving unit {device.name} drives {node}, which no stage device uses")

    if not rails:
        raise NetlistError(f"no starving unit in {name}")
    empty = sorted(rail.name for rail in rails.values() if rail.always_on == 0)
    if empty:
        raise NetlistError(f"no always-on starving unit on rail {', '.join(empty)} of {name}")
    return UnitCount(rails)


def netlist_path(corner, cell="ring_stage"):
    """signoff's netlist of the cells, or by hand the built xschem netlist."""
    if corner.netlist:
        return Path(corner.netlist)
    return ROOT / "build" / "xschem" / f"{cell}.spice"


def read(path, name="ring_stage"):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return count(path.read_text(), name)


def nearest_band(frequencies, target):
    """Band whose frequency lies nearest the target, the lower on a tie."""
    if not frequencies:
        raise ValueError("no band frequencies")
    if not np.isfinite(target) or target <= 0:
        raise ValueError(f"target must be a positive frequency, got {target}")
    for band, value in frequencies.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"band {band} has frequency {value}")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def units_at(unit_count, frequencies, target):
    """(band, conducting units) of the band whose mid-window frequency lies nearest the target."""
    band = nearest_band(frequencies, target)
    return band, unit_count.units(band)
