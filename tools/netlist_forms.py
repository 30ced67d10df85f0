#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PREFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
            (1e-12, "p"), (1e-15, "f"))
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
LOAD_MODEL = "cparasitic"


class FormError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list = field(default_factory=list)  # (key as written, value as written)

    def value(self, key):
        for given, text in self.parameters:
            if given.lower() == key:
                return number(text)
        return None

    def replaced(self, **changes):
        parameters = []
        for given, text in self.parameters:
            key = given.lower()
            if key in changes:
                if changes[key] is not None:
                    parameters.append((given, changes[key]))
            else:
                parameters.append((given, text))
        present = {given.lower() for given, _ in self.parameters}
        for key, text in changes.items():
            if key not in present and text is not None:
                parameters.append((key, text))
        return Device(self.name, list(self.nodes), self.model, parameters)

    def line(self):
        assigned = [f"{key}={text}" for key, text in self.parameters]
        return " ".join([self.name, *self.nodes, self.model, *assigned])


@dataclass
class Subcircuit:
    lines: list  # raw text or Device, in file order
    cell: str
    ports: list

    def devices(self):
        return [line for line in self.lines if isinstance(line, Device)]

    def find(self, name):
        for line in self.devices():
            if line.name == name:
                return line
        return None

    def nets(self):
        found = set(self.ports)
        for device in self.devices():
            found.update(device.nodes)
        return found

    def text(self):
        return "\n".join(line.line() if isinstance(line, Device) else line for line in self.lines) + "\n"


# NUMBERS

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def engineering(value):
    if value == 0:
        return "0"
    for scale, suffix in PREFIXES:
        if abs(value) >= scale * (1 - 1e-9):
            break
    mantissa = f"{value / scale:.6g}"
    return mantissa + suffix


# READING

def read_device(fields, where):
    nodes = []
    parameters = []
    for text in fields[1:]:
        if "=" in text:
            key, value = text.split("=", 1)
            if not key or not value:
                raise ValueError(f"{where}: unparsed field {text!r}")
            number(value)
            if key.lower() in {name.lower() for name, _ in parameters}:
                raise ValueError(f"{where}: {key} given twice")
            parameters.append((key, value))
        elif parameters:
            raise ValueError(f"{where}: node or model {text!r} after the parameters")
        else:
            nodes.append(text)
    if len(nodes) < 2:
        raise ValueError(f"{where}: no nodes and model")
    return Device(fields[0], nodes[:-1], nodes[-1], parameters)


def read_subcircuit(text):
    lines = []
    cell = None
    ports = None
    ended = False
    names = set()
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"line {line_number}"
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if not line or line.startswith("*") or keyword == ".end":
            lines.append(raw)
        elif keyword == ".subckt":
            if cell is not None:
                raise ValueError(f"{where}: a second .subckt, where one subcircuit is expected")
            if len(fields) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            cell, ports = fields[1], fields[2:]
            lines.append(raw)
        elif keyword == ".ends":
            if cell is None or ended:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            ended = True
            lines.append(raw)
        elif fields[0].upper().startswith("X") and cell is not None and not ended:
            device = read_device(fields, where)
            if device.name in names:
                raise ValueError(f"{where}: {device.name} appears twice")
            names.add(device.name)
            lines.append(device)
        else:
            raise ValueError(f"unparsed netlist line: {line!r}")
    if cell is None:
        raise ValueError("no .subckt line")
    if not ended:
        raise ValueError(f"no .ends for {cell}")
    return Subcircuit(lines, cell, ports)


def parse_netlist(text):
    """Ports, and each device's nodes, model and parameters as numbers (keys in lower case)."""
    subcircuit = read_subcircuit(text)
    devices = {}
    for device in subcircuit.devices():
        devices[device.name] = (device.nodes, device.model, settings(device))
    return subcircuit.ports, devices


# FORMS

def mos_device(subcircuit, name):
    device = subcircuit.find(name)
    if device is None:
        raise FormError(f"{subcircuit.cell} has no device {name}")
    if not MOS_MODEL.match(device.model):
        raise FormError(f"{name} is a {device.model}, not a MOS transistor")
    for key in ("w", "ng"):
        if device.value(key) is None:
            raise FormError(f"{name} has no {key}")
    multiplier = device.value("m")
    if multiplier is not None and multiplier != 1:
        raise FormError(f"{name} has m={engineering(multiplier)}; only m=1 can be rewritten")
    fingers = device.value("ng")
    if fingers < 1 or fingers != int(fingers):
        raise FormError(f"{name} has ng={engineering(fingers)}")
    return device


def position(subcircuit, device):
    return next(index for index, line in enumerate(subcircuit.lines) if line is device)


def settings(device):
    return {key.lower(): number(value) for key, value in device.parameters}


def add_loads(subcircuit, loads):
    nets = subcircuit.nets()
    names = {device.name for device in subcircuit.devices()}
    added = []
    for name, first, second, capacitance in loads:
        if not name.upper().startswith("X"):
            raise FormError(f"wire load {name} must start with X")
        if name in names:
            raise FormError(f"wire load {name} is already a device of {subcircuit.cell}")
        for net in (first, second):
            if net not in nets:
                raise FormError(f"wire load {name}: {subcircuit.cell} has no net {net}")
        if first == second:
            raise FormError(f"wire load {name} has both ends on {first}")
        try:
            value = number(capacitance)
        except ValueError as error:
            raise FormError(f"wire load {name}: {error}") from None
        if not value > 0:
            raise FormError(f"wire load {name}: capacitance {capacitance} is not positive")
        names.add(name)
        added.append(Device(name, [first, second], LOAD_MODEL, [("C", capacitance)]))
    ends = [index for index, line in enumerate(subcircuit.lines) if isinstance(line, str)
            and line.strip().lower().startswith(".ends")]
    subcircuit.lines[ends[0]:ends[0]] = added


def repeat(text, names, loads=(), pre_layout="0"):
    """Each named multi-finger MOS instance becomes ng single-finger instances NAME[ng-1] ... NAME[0]."""
    subcircuit = read_subcircuit(text)
    if not names:
        raise FormError("no device named")
    if pre_layout not in ("0", "1"):
        raise FormError(f"pre_layout must be 0 or 1, not {pre_layout}")
    existing = {device.name for device in subcircuit.devices()}
    for name in names:
        device = mos_device(subcircuit, name)
        fingers = int(device.value("ng"))
        finger = device.replaced(w=engineering(device.value("w") / fingers), ng="1", pre_layout=pre_layout)
        copies = []
        for index in reversed(range(fingers)):
            copy = Device(f"{name}[{index}]", finger.nodes, finger.model, list(finger.parameters))
            if copy.name in existing:
                raise FormError(f"{copy.name} is already a device of {subcircuit.cell}")
            copies.append(copy)
        place = position(subcircuit, device)
        subcircuit.lines[place:place + 1] = copies
    add_loads(subcircuit, loads)
    return subcircuit.text()


def merge(text, names, keep_pre_layout=False, drop_loads=False):
    """Copies NAME[count-1] ... NAME[0] of one size and one set of nodes become NAME, ng = count x ng."""
    subcircuit = read_subcircuit(text)
    if not names:
        raise FormError("no device named")
    for name in names:
        if subcircuit.find(name) is not None:
            raise FormError(f"{name} is already a device of {subcircuit.cell}")
        pattern = re.compile(re.escape(name) + r"\[(\d+)\]")
        copies = {}
        for device in subcircuit.devices():
            match = pattern.fullmatch(device.name)
            if match:
                if int(match[1]) in copies:
                    raise FormError(f"{name}: index {int(match[1])} appears twice")
                copies[int(match[1])] = device
        if not copies:
            raise FormError(f"{subcircuit.cell} has no repeated device {name}[...]")
        if sorted(copies) != list(range(len(copies))):
            raise FormError(f"{name}: indices {sorted(copies)} are not 0 to {len(copies) - 1}")
        first = copies[max(copies)]
        for copy in copies.values():
            mos_device(subcircuit, copy.name)
            if copy.nodes != first.nodes:
                raise FormError(f"{copy.name} connects {' '.join(copy.nodes)}, "
                                f"{first.name} {' '.join(first.nodes)}")
            if copy.model != first.model or settings(copy) != settings(first):
                raise FormError(f"{copy.name} differs in model or size from {first.name}: "
                                f"{copy.line()} against {first.line()}")

        count = len(copies)
        changes = {"w": engineering(count * first.value("w")), "ng": str(int(count * first.value("ng")))}
        if not keep_pre_layout:
            changes["pre_layout"] = None
        merged = Device(name, first.nodes, first.model, list(first.parameters)).replaced(**changes)
        subcircuit.lines[position(subcircuit, first)] = merged
        subcircuit.lines = [line for line in subcircuit.lines
                            if not (isinstance(line, Device) and pattern.fullmatch(line.name))]

    if drop_loads:
        subcircuit.lines = [line for line in subcircuit.lines
                            if not (isinstance(line, Device) and line.model == LOAD_MODEL)]
    return subcircuit.text()


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Rewrite a netlisted subcircuit between the one-instance "
                                                 "and the repeated-instance form of its MOS devices")
    commands = parser.add_subparsers(dest="command", required=True)
    repeating = commands.add_parser("repeat", help="multi-finger instances to single-finger copies")
    repeating.add_argument("--pre-layout", default="0", help="pre_layout of the copies (default 0)")
    repeating.add_argument("--load", nargs=4, action="append", default=[], metavar=("NAME", "NET", "NET", "C"),
                           help="add a wire load, for example XCWGS G S 9.1f")
    merging = commands.add_parser("merge", help="repeated copies back to one multi-finger instance")
    merging.add_argument("--keep-pre-layout", action="store_true")
    merging.add_argument("--drop-loads", action="store_true", help=f"leave out every {LOAD_MODEL}")
    for command in (repeating, merging):
        command.add_argument("input", type=Path)
        command.add_argument("output", type=Path)
        command.add_argument("--device", action="append", required=True, help="instance name, once a device")
    options = parser.parse_args(arguments)

    try:
        text = options.input.read_text()
        if options.command == "repeat":
            result = repeat(text, options.device, options.load, options.pre_layout)
        else:
            result = merge(text, options.device, options.keep_pre_layout, options.drop_loads)
    except (OSError, ValueError, FormError) as error:
        print(f"netlist_forms: {options.input}: {error}", file=sys.stderr)
        return 1
    made = "* made by tools/netlist_forms.py"
    lines = result.splitlines(keepends=True)
    if lines and lines[0].startswith(made):
        lines = lines[1:]
    options.output.write_text(f"{made} {options.command} from {options.input}\n" + "".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
