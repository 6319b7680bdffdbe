"""Structural comparison of two leaf netlists, for redraws that must not change the circuit.

Ports and their order must match by name. Internal nets and device names may differ, so the
internal nets are matched by their connections: colour refinement, then one net at a time is
fixed and refined again where units are alike, and the mapping found is checked device by
device. Transistor and subcircuit terminals keep their order; resistor and capacitor ends don't.
"""
import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that can't be read, or a comparison that can't be decided."""


SYMMETRIC = {"c": 2, "r": 2}
ORDERED = {"n": 4}
MATCH_TRIALS = 10000


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    params: tuple
    nets: tuple


@dataclass
class Cell:
    name: str
    ports: list
    globals: list
    devices: list

    def nets(self):
        return sorted({net for device in self.devices for net in device.nets} | set(self.ports))

    def internal(self):
        fixed = set(self.ports) | set(self.globals)
        return [net for net in self.nets() if net not in fixed]


def join_continuations(text):
    """Netlist lines with '+' continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _split(line, number):
    """Split on blanks, keeping a braced expression whole."""
    fields, depth = [], 0
    for word in line.split():
        if depth:
            fields[-1] += " " + word
        else:
            fields.append(word)
        depth += word.count("{") - word.count("}")
        if depth < 0:
            raise NetlistError(f"line {number}: unbalanced braces")
    if depth:
        raise NetlistError(f"line {number}: unbalanced braces")
    return fields


def _params(fields, number):
    params = []
    for field in fields:
        key, sep, value = field.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"line {number}: expected key=value, got {field!r}")
        params.append((key.lower(), value.replace(" ", "").lower()))
    return tuple(sorted(params))


def _device(fields, number):
    name = fields[0]
    kind = name[0].lower()
    if kind in ORDERED:
        count = ORDERED[kind]
        if len(fields) < count + 2:
            raise NetlistError(f"line {number}: {name} needs {count} nets and a model")
        nets = tuple(fields[1:count + 1])
        model = fields[count + 1].lower()
        params = _params(fields[count + 2:], number)
    elif kind in SYMMETRIC:
        if len(fields) != 4:
            raise NetlistError(f"line {number}: {name} needs two nets and one value")
        nets = tuple(fields[1:3])
        model = ""
        params = (("value", fields[3].replace(" ", "").lower()),)
    elif kind == "x":
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name} needs nets and a subcircuit name")
        nets = tuple(positional[:-1])
        model = positional[-1].lower()
        params = _params([field for field in fields[1:] if "=" in field], number)
    else:
        raise NetlistError(f"line {number}: element {name} of a kind this comparison does not read")
    return Device(name, kind, model, params, nets)


def parse(text):
    """Read the subcircuit of an xschem leaf netlist."""
    name, ports, globals_, devices = None, None, [], []
    ended = False
    for number, line in _logical_lines(text):
        if not line:
            continue
        lower = line.lower()
        if lower.startswith("**.subckt") or lower.startswith(".subckt"):
            if name is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"line {number}: subcircuit without a name")
            name, ports = fields[1], fields[2:]
        elif lower.startswith("**.ends") or lower.startswith(".ends"):
            ended = True
        elif lower.startswith(".global"):
            globals_ += line.split()[1:]
        elif lower == ".end" or line.startswith("*"):
            continue
        elif line.startswith("."):
            raise NetlistError(f"line {number}: control line this comparison does not read: {line}")
        else:
            if name is None or ended:
                raise NetlistError(f"line {number}: device outside the subcircuit: {line}")
            devices.append(_device(_split(line, number), number))
    if name is None:
        raise NetlistError("no subcircuit line")
    if not ended:
        raise NetlistError(f"subcircuit {name} has no end")
    if not devices:
        raise NetlistError(f"subcircuit {name} has no devices")
    return Cell(name, ports, sorted(set(globals_)), devices)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return parse(path.read_text())


def _terminals(device, colour):
    coloured = tuple(colour[net] for net in device.nets)
    if device.kind in SYMMETRIC:
        return tuple(sorted(coloured))
    return coloured


def _refine(cells, colours):
    """Refine net colours of both cells together until the partition stops splitting."""
    while True:
        table = {}
        updated = []
        for cell, colour in zip(cells, colours):
            seen = {net: [] for net in colour}
            for device in cell.devices:
                signature = (device.kind, device.model, device.params, _terminals(device, colour))
                for position, net in enumerate(device.nets):
                    place = "end" if device.kind in SYMMETRIC else position
                    seen[net].append((signature, place))
            updated.append({net: (colour[net], tuple(sorted(seen[net]))) for net in colour})
        for new in updated:
            for key in sorted(set(new.values())):
                table.setdefault(key, len(table))
        updated = [{net: table[key] for net, key in new.items()} for new in updated]
        if all(len(set(new.values())) == len(set(old.values())) for new, old in zip(updated, colours)):
            return updated
        colours = updated


def _classes(colour):
    classes = {}
    for net, value in colour.items():
        classes.setdefault(value, []).append(net)
    return classes


def _mapped(cell, mapping):
    return Counter((d.kind, d.model, d.params,
                    tuple(sorted(mapping[n] for n in d.nets)) if d.kind in SYMMETRIC
                    else tuple(mapping[n] for n in d.nets)) for d in cell.devices)


def _search(cells, colours, budget):
    colours = _refine(cells, colours)
    old_classes, new_classes = _classes(colours[0]), _classes(colours[1])
    if Counter({k: len(v) for k, v in old_classes.items()}) != Counter({k: len(v) for k, v in new_classes.items()}):
        return None
    ambiguous = sorted((len(nets), value) for value, nets in old_classes.items() if len(nets) > 1)
    if not ambiguous:
        mapping = {old_classes[value][0]: new_classes[value][0] for value in old_classes}
        return mapping if _mapped(cells[0], mapping) == _mapped(cells[1], {n: n for n in cells[1].nets()}) else None
    value = ambiguous[0][1]
    pick = sorted(old_classes[value])[0]
    fresh = max(max(colours[0].values()), max(colours[1].values())) + 1
    for candidate in sorted(new_classes[value]):
        budget[0] -= 1
        if budget[0] < 0:
            raise NetlistError("net matching undecided within its trial count")
        old = dict(colours[0], **{pick: fresh})
        new = dict(colours[1], **{candidate: fresh})
        found = _search(cells, [old, new], budget)
        if found is not None:
            return found
    return None


def _loose(cell):
    """Device signatures with internal nets blanked, to say what differs."""
    internal = set(cell.internal())
    return Counter((d.kind, d.model, d.params,
                    tuple(sorted("*" if n in internal else n for n in d.nets)) if d.kind in SYMMETRIC
                    else tuple("*" if n in internal else n for n in d.nets)) for d in cell.devices)


def _describe(signature):
    kind, model, params, nets = signature
    text = " ".join(f"{k}={v}" for k, v in params)
    return f"{kind} {model} ({' '.join(nets)}) {text}".replace("  ", " ")


def compare(old, new):
    """Return the list of differences between two cells, empty when they hold the same circuit."""
    differences = []
    if old.name != new.name:
        differences.append(f"subcircuit name {old.name} against {new.name}")
    if old.ports != new.ports:
        differences.append(f"ports {' '.join(old.ports)} against {' '.join(new.ports)}")
    if old.globals != new.globals:
        differences.append(f"global nets {old.globals} against {new.globals}")
    if differences:
        return differences
    loose_old, loose_new = _loose(old), _loose(new)
    for signature in sorted(set(loose_old) | set(loose_new), key=str):
        if loose_old[signature] != loose_new[signature]:
            differences.append(f"{loose_old[signature]} against {loose_new[signature]}: {_describe(signature)}")
    if differences:
        return differences
    internal_old, internal_new = old.internal(), new.internal()
    if len(internal_old) != len(internal_new):
        return [f"{len(internal_old)} internal nets against {len(internal_new)}"]
    start = []
    for cell in (old, new):
        fixed = set(cell.ports) | set(cell.globals)
        start.append({net: (net if net in fixed else "") for net in cell.nets()})
    table = {key: index for index, key in enumerate(sorted({v for s in start for v in s.values()}))}
    colours = [{net: table[value] for net, value in s.items()} for s in start]
    if _search([old, new], colours, [MATCH_TRIALS]) is None:
        return ["the devices agree with internal nets blanked, but no mapping of internal nets joins them alike"]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare two leaf netlists as circuits")
    parser.add_argument("old")
    parser.add_argument("new")
    args = parser.parse_args(argv)
    try:
        old, new = read(args.old), read(args.new)
        differences = compare(old, new)
    except NetlistError as error:
        print(f"error: {error}")
        return 2
    if differences:
        print(f"differ: {old.name}")
        for line in differences:
            print("  " + line)
        return 1
    print(f"same: {old.name}, {len(new.devices)} devices, {len(new.nets())} nets, ports {' '.join(new.ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
