"""Fault models of the screen as patches to a copy of the tile's reduced netlist.

A fault list is a TOML file of [[fault]] tables, each with a name, a class, a site
and optionally a value with its reason; without a value the class's own value
below is used. A patch adds exactly one element and a comment line that names the
fault and the digest of the netlist that it was applied to. An open also moves one
terminal of the opened device or wire onto the new element. Every other line is
left as it was.

| class | site | element added |
| --- | --- | --- |
| open_resistive | DEVICE.TERMINAL or a resistor of a wire | resistor in series |
| open_capacitive | DEVICE.TERMINAL or a resistor of a wire | capacitor in series |
| gate_oxide_short | DEVICE.g-s, DEVICE.g-d or DEVICE.g-b | resistor from gate to that terminal |
| bridge | NET~NET, two nets with a coupling capacitor | resistor between the nets |
| disturb | AGGRESSOR>VICTIM, storage nodes of adjacent cells | diode-connected sg13_lv_nmos |

DEVICE is an element of the netlist, or a bitcell device by its schematic name (r0c3.PGL),
which is found in the extraction by its model and the nets on its terminals, because the
extraction numbers its devices afresh. TERMINAL then names the schematic's terminal.
"""

from __future__ import annotations

import argparse
import hashlib
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..cells import bitcell
from . import march_description, reduce

# Values of each class. The reference paper gives none for its fault list, so each is
# set against the tile: a storage node carries about 1.4 fF, the cycle is 2.5 ns, and at
# tt the device tables give on-resistances (1.2 V over the saturation current) of about
# 13 kohm for the pull-down, 25 kohm for the pull-up and 2 kohm for the word-line
# driver's PMOS.

# 10 Mohm with a 1.4 fF node is 14 ns, several cycles, so the opened terminal cannot
# follow an operation while the open still passes DC.
OPEN_OHM = 10e6
# 10 aF is about the capacitance across a broken contact, a tenth of the smallest
# coupling the reduced netlist keeps around a cell node, so the terminal all but floats.
OPEN_FARAD = 10e-18
# 5 kohm lies below the on-resistance of every bitcell device, so the short loads the
# node that drives the gate more than the device's own channel does.
SHORT_OHM = 5e3
# 1 kohm overrides a cell device and is comparable to the word-line driver, so a bridge
# to a driven line pulls a cell node or a bit line most of the way over.
BRIDGE_OHM = 1e3
# The smallest device of the kit's model range keeps the disturb path weaker than the
# cell's own pull-down (0.22 um), so the victim flips only under the aggressor's full swing.
DISTURB_W_UM = 0.15
DISTURB_L_UM = 0.13
DISTURB_MODEL = "sg13_lv_nmos"
GROUND = "VSS"

CLASSES = ("open_resistive", "open_capacitive", "gate_oxide_short", "bridge", "disturb")
DEFAULTS = {"open_resistive": OPEN_OHM, "open_capacitive": OPEN_FARAD, "gate_oxide_short": SHORT_OHM,
            "bridge": BRIDGE_OHM, "disturb": (DISTURB_W_UM, DISTURB_L_UM)}
TERMINALS = ("d", "g", "s", "b")
NAME = re.compile(r"^[A-Za-z0-9_]+$")
STORAGE = re.compile(r"^xr(\d+)c(\d+)_(q|qb)$")
CELL_DEVICE = re.compile(r"^r(\d+)c(\d+)\.([A-Z]+)$")
CELL_PORTS = ("BL", "BLB", "WL", "VDD_CELL", "VSS")


class FaultError(ValueError):
    pass


@dataclass(frozen=True)
class Fault:
    name: str
    kind: str
    site: str
    value: float | tuple[float, float]
    reason: str

    def summary(self) -> str:
        value = f"w={self.value[0]:g}u l={self.value[1]:g}u" if self.kind == "disturb" else f"{self.value:g}"
        return f"{self.kind} {self.site} {value}"


def fault(name: str, kind: str, site: str, value=None, reason: str | None = None) -> Fault:
    if not isinstance(name, str) or not NAME.match(name):
        raise FaultError(f"fault name {name!r} must be letters, digits and underscores")
    if kind not in CLASSES:
        raise FaultError(f"{name}: no fault class {kind!r}; the classes are {', '.join(CLASSES)}")
    if not isinstance(site, str) or not site:
        raise FaultError(f"{name}: no site")
    if value is None:
        return Fault(name, kind, site, DEFAULTS[kind], "the class's own value")
    if not isinstance(reason, str) or not reason.strip():
        raise FaultError(f"{name}: a value of its own needs a reason")
    if kind == "disturb":
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in value)):
            raise FaultError(f"{name}: a disturb value is [width, length] in um")
        return Fault(name, kind, site, (float(value[0]), float(value[1])), reason)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FaultError(f"{name}: value {value!r} is not a positive number")
    return Fault(name, kind, site, float(value), reason)


def load(path: Path) -> dict[str, Fault]:
    path = Path(path)
    if not path.is_file():
        raise FaultError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FaultError(f"{path} is not TOML: {error}") from None
    entries = table.get("fault")
    if set(table) != {"fault"} or not isinstance(entries, list) or not entries:
        raise FaultError(f"{path} holds no list of [[fault]] tables and nothing else")
    found = {}
    for entry in entries:
        unknown = set(entry) - {"name", "class", "site", "value", "reason"}
        if unknown or not {"name", "class", "site"} <= set(entry):
            raise FaultError(f"{path}: a fault needs name, class and site, and knows no {sorted(unknown)}")
        item = fault(entry["name"], entry["class"], entry["site"], entry.get("value"), entry.get("reason"))
        if item.name in found:
            raise FaultError(f"{path} names {item.name} twice")
        found[item.name] = item
    return found


# netlist

@dataclass(frozen=True)
class Tile:
    lines: list[str]
    netlist: reduce.Netlist
    nodes: set[str]
    digest: str


def read_tile(text: str) -> Tile:
    if any(line.startswith(march_description.FAULT_MARK) for line in text.splitlines()):
        raise FaultError("the netlist already carries a fault; a fault is applied to a fault-free netlist only")
    try:
        netlist = reduce.parse(text)
    except reduce.ReduceError as error:
        raise FaultError(f"netlist not understood: {error}") from None
    nodes = set(netlist.ports)
    for device in netlist.devices:
        nodes.update(device.nodes)
    for a, b, _ in (*netlist.resistors, *netlist.capacitors):
        nodes.update((a, b))
    return Tile(text.splitlines(keepends=True), netlist, nodes, hashlib.sha256(text.encode()).hexdigest())


def element_line(tile: Tile, name: str) -> int:
    found = [index for index, line in enumerate(tile.lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise FaultError(f"the netlist has no element {name}" if not found else f"{name} appears {len(found)} times")
    return found[0]


def device_of(tile: Tile, name: str) -> reduce.Device:
    for device in tile.netlist.devices:
        if device.name == name:
            return device
    raise FaultError(f"the netlist has no device {name}")


def tile_net(row: int, column: int, net: str) -> str:
    """The tile's net of a bitcell net, as the reduced netlist names it (lower case apart from supplies)."""
    if net in ("VDD_CELL", "VSS"):
        return net
    if net in CELL_PORTS:
        return f"{net.lower()}{row if net == 'WL' else column}"
    return f"xr{row}c{column}_{net.lower()}"


def cell_device(tile: Tile, name: str) -> tuple[str, dict[str, str]]:
    """(element name, schematic terminal to element terminal) of a bitcell device named r0c3.PGL;
    a name of another form is returned as it stands."""
    match = CELL_DEVICE.match(name)
    if not match:
        return name, {terminal: terminal for terminal in TERMINALS}
    row, column, role = int(match[1]), int(match[2]), match[3]
    devices = {device.name: device for device in bitcell.bitcell().devices}
    if role not in devices:
        raise FaultError(f"{name}: the bitcell has no device {role}; it has {', '.join(sorted(devices))}")
    schematic = devices[role]
    nets = {terminal: tile_net(row, column, net).lower()
            for terminal, net in zip("dgs", (schematic.drain, schematic.gate, schematic.source))}
    found = []
    for device in tile.netlist.devices:
        if not device.rest or device.rest[0] != schematic.model:
            continue
        drain, gate, source = (reduce.net_of(node).lower() for node in device.nodes[:3])
        if gate == nets["g"] and {drain, source} == {nets["d"], nets["s"]}:
            found.append((device, drain))
    if len(found) != 1:
        raise FaultError(f"{name}: {len(found)} devices of the netlist are {schematic.model} with gate {nets['g']} "
                         f"between {nets['d']} and {nets['s']}, not one")
    device, drain = found[0]
    swapped = drain != nets["d"]
    return device.name, {"d": "s" if swapped else "d", "g": "g", "s": "d" if swapped else "s", "b": "b"}


def split_terminal(site: str, allowed) -> tuple[str, str]:
    device, dot, terminal = site.rpartition(".")
    if not dot or not device or terminal not in allowed:
        raise FaultError(f"site {site!r} is not DEVICE.TERMINAL with a terminal of {', '.join(allowed)}")
    return device, terminal


def fresh(tile: Tile, node: str) -> str:
    if node in tile.nodes:
        raise FaultError(f"the netlist already has a node {node}")
    return node


def open_patch(tile: Tile, item: Fault) -> tuple[int, str, str]:
    """(line to change, its new text, the element) of an open in a device terminal or a wire."""
    letter = "R" if item.kind == "open_resistive" else "C"
    if "." in item.site:
        name, terminal = split_terminal(item.site, TERMINALS)
        name, terminals = cell_device(tile, name)
        terminal = terminals[terminal]
        device_of(tile, name)
        index = element_line(tile, name)
        position = 1 + TERMINALS.index(terminal)
    else:
        if not item.site.upper().startswith("R"):
            raise FaultError(f"{item.site} is no resistor of a wire")
        index = element_line(tile, item.site)
        position = 2
    words = tile.lines[index].split()
    node = words[position]
    inner = fresh(tile, f"{node}__open_{item.name}")
    words[position] = inner
    ending = tile.lines[index][len(tile.lines[index].rstrip("\r\n")):]
    return index, " ".join(words) + ending, f"{letter}fault_{item.name} {inner} {node} {item.value:g}"


def short_patch(tile: Tile, item: Fault) -> str:
    name, pair = split_terminal(item.site, ("g-s", "g-d", "g-b"))
    name, terminals = cell_device(tile, name)
    device = device_of(tile, name)
    gate, other = device.nodes[1], device.nodes[TERMINALS.index(terminals[pair[-1]])]
    if gate == other:
        raise FaultError(f"{item.site}: gate and {pair[-1]} are one node ({gate})")
    return f"Rfault_{item.name} {gate} {other} {item.value:g}"


def bridge_patch(tile: Tile, item: Fault) -> str:
    first, tilde, second = item.site.partition("~")
    if not tilde or not first or not second or first == second:
        raise FaultError(f"site {item.site!r} is not NET~NET of two nets")
    for net in (first, second):
        if net not in tile.nodes:
            raise FaultError(f"the netlist has no net {net}")
    pair = {reduce.net_of(first), reduce.net_of(second)}
    if not any({reduce.net_of(a), reduce.net_of(b)} == pair for a, b, _ in tile.netlist.capacitors):
        raise FaultError(f"{first} and {second} share no coupling capacitor, so they are no neighbours in the layout")
    return f"Rfault_{item.name} {first} {second} {item.value:g}"


def disturb_patch(tile: Tile, item: Fault) -> str:
    aggressor, arrow, victim = item.site.partition(">")
    cells = []
    for node in (aggressor, victim):
        match = STORAGE.match(node)
        if not arrow or not match:
            raise FaultError(f"site {item.site!r} is not AGGRESSOR>VICTIM of two storage nodes (xr7c7_q)")
        if node not in tile.nodes:
            raise FaultError(f"the netlist has no storage node {node}")
        cells.append((int(match[1]), int(match[2])))
    (row, column), (other_row, other_column) = cells
    if abs(row - other_row) + abs(column - other_column) != 1:
        raise FaultError(f"{aggressor} and {victim} are not in adjacent cells of one row or one column")
    if GROUND not in tile.nodes:
        raise FaultError(f"the netlist has no {GROUND} for the disturb device's bulk")
    width, length = item.value
    # drain and gate on the aggressor: it conducts into the victim once the aggressor rises a threshold above it
    return f"Xfault_{item.name} {aggressor} {aggressor} {victim} {GROUND} {DISTURB_MODEL} w={width:g}u l={length:g}u"


def apply(text: str, item: Fault) -> str:
    """A copy of the netlist text with the fault applied."""
    tile = read_tile(text)
    changed = None
    if item.kind.startswith("open"):
        index, line, element = open_patch(tile, item)
        changed = (index, line)
    elif item.kind == "gate_oxide_short":
        element = short_patch(tile, item)
    elif item.kind == "bridge":
        element = bridge_patch(tile, item)
    else:
        element = disturb_patch(tile, item)
    if element.split()[0] in {line.split()[0] for line in tile.lines if line.split()}:
        raise FaultError(f"the netlist already has an element {element.split()[0]}")

    lines = list(tile.lines)
    if changed:
        lines[changed[0]] = changed[1]
    heads = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".subckt"]
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    newline = "\r\n" if lines[0].endswith("\r\n") else "\n"
    mark = f"{march_description.FAULT_MARK}{item.name} ({item.summary()}) on base sha256 {tile.digest}{newline}"
    lines.insert(ends[0], element + newline)
    lines.insert(heads[0], mark)
    return "".join(lines)


def apply_file(source: Path, item: Fault, target: Path) -> Path:
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise FaultError(f"{source} is missing")
    if source.resolve() == target.resolve():
        raise FaultError("a fault is applied to a copy, never to the netlist itself")
    # bytes in and out, so the digest in the fault line is that of the file as it lies
    text = apply(source.read_bytes().decode(), item)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(text.encode())
    return target


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.faults")
    parser.add_argument("faults", type=Path, help="TOML list of [[fault]] tables")
    parser.add_argument("name", help="the fault to apply")
    parser.add_argument("source", type=Path, help="fault-free reduced netlist")
    parser.add_argument("target", type=Path, help="faulted copy to write")
    args = parser.parse_args(argv)
    try:
        found = load(args.faults)
        if args.name not in found:
            raise FaultError(f"{args.faults} has no fault {args.name}")
        path = apply_file(args.source, found[args.name], args.target)
    except FaultError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({found[args.name].summary()})")
    return 0
