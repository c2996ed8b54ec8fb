"""Magic's netlist of a drawn cell with each MIM capacitor counted once.

Magic's extraction with the kit's rules puts a wiring capacitor between the two terminals of
every sky130_fd_pr__cap_mim_m3_1, from the metal4 contact plate over the metal3 bottom plate,
although the device model already holds that capacitance. Every C element whose two nodes are a
MIM's two nodes in the same subcircuit is dropped and the rest is written unchanged. Magic lumps
all coupling between two nets into one capacitor, so any wiring between a MIM's two nets goes
with it."""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnuma]?)f?", re.IGNORECASE)
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TOP_LEVEL = "(top level)"


class NetlistError(Exception):
    pass


@dataclass
class Statement:
    number: int
    lines: list
    fields: list


@dataclass
class Element:
    name: str
    nodes: tuple
    lines: list
    value: float = 0.0

    @property
    def key(self):
        return frozenset(node.lower() for node in self.nodes)


@dataclass
class Scope:
    name: str
    number: int
    mims: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class Dropped:
    scope: str
    capacitor: Element
    mims: list


def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def without_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def statements(lines):
    """Logical lines, with the indices of the physical lines that make each one."""
    found = []
    for index, line in enumerate(lines):
        text = re.sub(r"\s*=\s*", "=", without_comment(line).strip())
        if not text:
            continue
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"line {index + 1}: continuation line with nothing to continue")
            found[-1].lines.append(index)
            found[-1].fields += text[1:].split()
            continue
        found.append(Statement(index + 1, [index], text.split()))
    return found


def positional(fields):
    for index, item in enumerate(fields):
        if "=" in item:
            return fields[:index]
    return fields


def mim(statement):
    names = positional(statement.fields)
    if len(names) != 4 or names[3].lower() != MIM_MODEL:
        raise NetlistError(f"line {statement.number}: MIM {statement.fields[0]} "
                           f"needs exactly two nodes before {MIM_MODEL}")
    return Element(names[0], tuple(names[1:3]), statement.lines)


def capacitor(statement):
    fields = statement.fields
    try:
        if len(fields) < 4:
            raise ValueError
        value = spice_value(fields[3])
    except ValueError:
        raise NetlistError(f"line {statement.number}: capacitor {fields[0]} "
                           f"has no value that can be read") from None
    return Element(fields[0], tuple(fields[1:3]), statement.lines, value)


def scopes(lines):
    top = Scope(TOP_LEVEL, 0)
    found, open_scopes = [top], [top]
    for statement in statements(lines):
        fields = statement.fields
        keyword = fields[0].lower()
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"line {statement.number}: .subckt without a name")
            scope = Scope(fields[1], statement.number)
            found.append(scope)
            open_scopes.append(scope)
        elif keyword == ".ends":
            if len(open_scopes) == 1:
                raise NetlistError(f"line {statement.number}: .ends without .subckt")
            closed = open_scopes.pop()
            if len(fields) > 1 and fields[1].lower() != closed.name.lower():
                raise NetlistError(f"line {statement.number}: .ends {fields[1]} "
                                   f"closes .subckt {closed.name}")
        elif keyword.startswith("x") and any(item.lower() == MIM_MODEL for item in fields):
            open_scopes[-1].mims.append(mim(statement))
        elif keyword.startswith("c"):
            open_scopes[-1].capacitors.append(capacitor(statement))
    if len(open_scopes) > 1:
        scope = open_scopes[-1]
        raise NetlistError(f"line {scope.number}: .subckt {scope.name} has no .ends")
    return found


def derive(text):
    """The netlist less the capacitors beside a MIM, those capacitors, and the lone MIMs."""
    lines = text.splitlines(keepends=True)
    found = scopes(lines)
    if not any(scope.mims for scope in found):
        raise NetlistError(f"no {MIM_MODEL} in the netlist")

    dropped, lone = [], []
    for scope in found:
        beside = {}
        for device in scope.mims:
            beside.setdefault(device.key, []).append(device)
        paired = set()
        for element in scope.capacitors:
            if element.key in beside:
                dropped.append(Dropped(scope.name, element, beside[element.key]))
                paired.add(element.key)
        lone += [(scope.name, device) for device in scope.mims if device.key not in paired]

    gone = {index for item in dropped for index in item.capacitor.lines}
    kept = "".join(line for index, line in enumerate(lines) if index not in gone)
    return kept, dropped, lone


def report(dropped, lone):
    lines = []
    for item in dropped:
        element = item.capacitor
        mims = " ".join(device.name for device in item.mims)
        lines.append(f"{item.scope}: dropped {element.name} {' '.join(element.nodes)} "
                     f"{element.value * 1e15:.6g} fF beside {mims}")
    for scope, device in lone:
        lines.append(f"{scope}: {device.name} {' '.join(device.nodes)} has no parallel capacitor")
    total = sum(item.capacitor.value for item in dropped)
    count = f"{len(dropped)} capacitor" + ("" if len(dropped) == 1 else "s")
    lines.append(f"dropped {count}, {total * 1e15:.6g} fF in all")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m stepic.mim MAGIC_NETLIST DERIVED_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = source.read_text()
        kept, dropped, lone = derive(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"mim: cannot read {source}: {error}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"mim: {source}: {error}", file=sys.stderr)
        return 1

    # write beside the target and rename, so that make never sees half a netlist
    partial = target.with_name(target.name + ".partial")
    try:
        partial.write_text(f"* generated by stepic/mim.py from {source}\n" + kept)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        print(f"mim: cannot write {target}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(dropped, lone)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
