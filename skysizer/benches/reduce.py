"""Reduction of Magic's R and C netlist of a cell for transient benches.

Magic cuts every net into pieces joined by a triangulated resistor mesh, and
couples the pieces of neighbouring nets. Factoring that coupling mesh is most of
the cost of a transient of the tile. The reduction joins a signal net into one
node where its farthest piece's resistance times the net's capacitance lies
far below the fastest edge, and otherwise contracts its fast resistors. The
supply meshes keep their resistors, less the pieces without a device, which go
by their exact DC equivalent, and their capacitors move to the pin. Couplings
that are small against both nets are grounded. Devices, port order, the
schematic-named node of every net and every net's total capacitance are kept,
and kept pieces are named after a device pin, so two extractions of one layout
give one netlist.
"""

from __future__ import annotations

import argparse
import hashlib
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# A net whose farthest piece lies R from its named node carries at most C dV/dt through
# R, so joining it whole moves that piece by at most R C dV/dt. Every signal net of the
# tile lies below 5 ps (SAE 4.9 ps, the predecode lines 3.0 ps, the word lines 1.8 ps,
# the bit lines 0.7 ps) against source edges of 50 ps, and joining them whole is also
# what makes two extractions reduce alike: Magic numbers the pieces of a net afresh on
# each run and hangs its capacitors on pieces by their numbers.
TAU_MAX = 5e-12

# A coupling below 0.3 % of the smaller of its two nets' total capacitance is grounded at
# both ends. Many such couplings add up on a long line: at 1 % the grounded share of PRE_N
# reached 16.5 % and the pin-current peaks of r0 and r1 fell by 4.3 %, where 0.3 % keeps
# the share of every net below 3.1 % and those peaks within 1.2 % (tt window, reduction
# report). bl7 to bl8 is 42 % of bl7's total and stays a coupling.
GROUND_FRACTION = 0.003

# envelope covered by the second simulation against the full netlist (reduction report):
# the largest grounded share (0.0309, xdec_ph3) and the largest removed time constant
# (4929 fs, SAE), each rounded up at the precision printed
ENVELOPE_GROUNDED_FRACTION = 0.031
ENVELOPE_TAU = 4.93e-12
# A redrawn or faulted tile can bring a net past the envelope (the access_widened copy put
# 3.21 % of xdec_ph3 to ground), so the reduction stops there: it grounds a net's couplings
# smallest first while the net's grounded share stays within the envelope, and keeps the
# rest, and it removes no piece above the envelope's time constant.
SHARE_MAX = ENVELOPE_GROUNDED_FRACTION

GROUND = "VSS"
# The supply meshes carry the read and precharge currents of a whole row at DC, and
# joining them whole lowered the read SNM by 3.5 mV at tt, so they keep every resistor.
# Their capacitors move to the pin, where a capacitor carries no DC current, and a
# transient sees the mesh resistance beside it only for a few picoseconds.
SUPPLIES = ("VDD", "VDD_CELL", "VSS")
# a star of up to three pieces becomes a delta with no more resistors than it had
MAX_STAR = 3
DEVICE_PINS = 4


class ReduceError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list[str]
    rest: list[str]


@dataclass
class Netlist:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)


@dataclass
class Envelope:
    grounded_fraction: float
    grounded_net: str
    removed_tau: float
    removed_net: str


def net_of(node: str) -> str:
    """The schematic net of a piece: Magic's pieces are named NET__*."""
    return node.split("__", 1)[0]


def _value(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReduceError(f"unparsed value {text!r} in: {line}") from None
    if not math.isfinite(value) or value <= 0:
        raise ReduceError(f"value {text!r} is not a positive number in: {line}")
    return value


def parse(text: str) -> Netlist:
    """Reads one flat subcircuit of devices, resistors and capacitors; any other line fails."""
    netlist = None
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if ended:
            raise ReduceError(f"line {number} after .ends: {raw}")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise ReduceError(f"line {number}: unexpected .subckt: {raw}")
            netlist = Netlist(words[1], words[2:])
            continue
        if netlist is None:
            raise ReduceError(f"line {number} before .subckt: {raw}")
        if head == ".ends":
            ended = True
        elif head[0] == "x" and len(words) >= DEVICE_PINS + 2 and "=" not in words[DEVICE_PINS + 1]:
            netlist.devices.append(Device(words[0], words[1:DEVICE_PINS + 1], words[DEVICE_PINS + 1:]))
        elif head[0] == "r" and len(words) == 4:
            netlist.resistors.append((words[1], words[2], _value(words[3], raw)))
        elif head[0] == "c" and len(words) == 4:
            netlist.capacitors.append((words[1], words[2], _value(words[3], raw)))
        else:
            raise ReduceError(f"line {number} not understood: {raw}")
    if netlist is None:
        raise ReduceError("no .subckt in the netlist")
    if not ended:
        raise ReduceError("the netlist ends without .ends")
    if not netlist.devices:
        raise ReduceError(f"{netlist.name} has no devices")
    for a, b, _ in netlist.resistors:
        if net_of(a) != net_of(b):
            raise ReduceError(f"resistor joins two nets: {a} and {b}")
    return netlist


class _Components:
    """Union-find over pieces, with a representative independent of the merge order."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, node: str) -> str:
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a: str, b: str):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def net_capacitance(netlist: Netlist) -> dict[str, float]:
    parts: dict[str, list[float]] = defaultdict(list)
    for a, b, value in netlist.capacitors:
        parts[net_of(a)].append(value)
        parts[net_of(b)].append(value)
    return {name: math.fsum(values) for name, values in parts.items()}


def farthest(name: str, resistors: list[tuple[str, str, float]]) -> float:
    """Largest effective resistance from the net's named node to any of its pieces."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    if name not in nodes:
        raise ReduceError(f"net {name} has resistors but its named node is not on them")
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1.0 / value
        matrix[j, j] += 1.0 / value
        matrix[i, j] -= 1.0 / value
        matrix[j, i] -= 1.0 / value
    rest = [i for i in range(len(nodes)) if i != index[name]]
    if not rest:
        return 0.0
    inner = matrix[np.ix_(rest, rest)]
    if np.linalg.matrix_rank(inner) < len(rest):
        raise ReduceError(f"net {name} has pieces that no resistor joins to it")
    return float(np.max(np.diag(np.linalg.inv(inner))))


def reduce(netlist: Netlist, tau_max: float = min(TAU_MAX, ENVELOPE_TAU), ground_fraction: float = GROUND_FRACTION,
           ground: str = GROUND, supplies: tuple[str, ...] = SUPPLIES,
           share_max: float = SHARE_MAX) -> tuple[Netlist, Envelope]:
    net_c = net_capacitance(netlist)
    by_net: dict[str, list[tuple[str, str, float]]] = defaultdict(list)
    for a, b, value in netlist.resistors:
        by_net[net_of(a)].append((a, b, value))

    # whole nets, then single resistors, below the time constant
    pieces = _Components()
    removed_tau, removed_net = 0.0, ""
    kept = []
    for name in sorted(by_net):
        resistors = by_net[name]
        load = net_c.get(name, 0.0)
        if name in supplies:
            kept += resistors
            continue
        span = farthest(name, resistors) * load
        if span < tau_max:
            for a, b, _ in resistors:
                pieces.join(a, b)
            if span > removed_tau:
                removed_tau, removed_net = span, name
            continue
        for a, b, value in resistors:
            if value * load < tau_max:
                pieces.join(a, b)
                if value * load > removed_tau:
                    removed_tau, removed_net = value * load, name
            else:
                kept.append((a, b, value))

    named = {node for node in _all_nodes(netlist) if "__" not in node} | set(netlist.ports)
    holders: dict[str, str] = {}
    for node in sorted(named):
        root = pieces.find(node)
        if root in holders:
            raise ReduceError(f"two named nodes in one piece: {holders[root]} and {node}")
        holders[root] = node
    terminals: dict[str, list[str]] = defaultdict(list)
    for device in netlist.devices:
        for pin, node in enumerate(device.nodes):
            terminals[pieces.find(node)].append(f"{device.name}_{pin}")
    names = {}
    for node in _all_nodes(netlist):
        root = pieces.find(node)
        if root in holders:
            names[root] = holders[root]
        elif terminals.get(root):
            names[root] = f"{net_of(root)}__{min(terminals[root], key=_pin_key)}"

    conductance: dict[str, dict[str, list[float]]] = defaultdict(lambda: defaultdict(list))
    for a, b, value in kept:
        ra, rb = pieces.find(a), pieces.find(b)
        if ra != rb:
            conductance[ra][rb].append(1.0 / value)
            conductance[rb][ra].append(1.0 / value)
    def holder_of(node: str) -> str:
        return pieces.find(net_of(node) if net_of(node) in supplies else node)

    coupling: dict[str, dict[str, list[float]]] = defaultdict(lambda: defaultdict(list))
    for a, b, value in netlist.capacitors:
        ra, rb = holder_of(a), holder_of(b)
        coupling[ra][rb].append(value)
        coupling[rb][ra].append(value)
    graph = {node: {other: math.fsum(values) for other, values in row.items()} for node, row in conductance.items()}
    caps = {node: {other: math.fsum(values) for other, values in row.items()} for node, row in coupling.items()}

    floating = sorted({pieces.find(node) for node in _all_nodes(netlist)} - set(names))
    _eliminate(floating, graph, caps, names)

    resistors: dict[tuple[str, str], list[float]] = defaultdict(list)
    for node, row in graph.items():
        for other, g in row.items():
            if names[node] < names[other]:
                resistors[(names[node], names[other])].append(g)
    spread: dict[tuple[str, str], list[float]] = defaultdict(list)
    for node, row in caps.items():
        for other, value in row.items():
            x, y = names[node], names[other]
            if x == y:
                raise ReduceError(f"a capacitor falls inside one node: {node} and {other}")
            if x < y:
                spread[(x, y)].append(value)
    joined = {pair: math.fsum(values) for pair, values in spread.items()}

    # ground the small couplings at both ends
    totals: dict[str, list[float]] = defaultdict(list)
    for (a, b), value in joined.items():
        totals[net_of(a)].append(value)
        totals[net_of(b)].append(value)
    total = {name: math.fsum(values) for name, values in totals.items()}
    grounded: dict[str, list[float]] = defaultdict(list)
    capacitors: dict[tuple[str, str], list[float]] = defaultdict(list)
    for (a, b), value in sorted(joined.items(), key=lambda item: (item[1], item[0])):
        na, nb = net_of(a), net_of(b)
        small = not {na, nb} & set(supplies) and value < ground_fraction * min(total[na], total[nb])
        if small and all(math.fsum(grounded[name]) + value <= share_max * total[name] for name in (na, nb)):
            capacitors[tuple(sorted((a, ground)))].append(value)
            capacitors[tuple(sorted((b, ground)))].append(value)
            grounded[na].append(value)
            grounded[nb].append(value)
        else:
            capacitors[(a, b)].append(value)

    fraction, fraction_net = 0.0, ""
    for name in sorted(grounded):
        share = math.fsum(grounded[name]) / total[name]
        if share > fraction:
            fraction, fraction_net = share, name

    reduced = Netlist(netlist.name, list(netlist.ports))
    for device in netlist.devices:
        reduced.devices.append(Device(device.name, [names[pieces.find(node)] for node in device.nodes],
                                      list(device.rest)))
    reduced.resistors = [(a, b, 1.0 / math.fsum(values)) for (a, b), values in sorted(resistors.items())]
    reduced.capacitors = [(a, b, math.fsum(values)) for (a, b), values in sorted(capacitors.items())]
    return reduced, Envelope(fraction, fraction_net, removed_tau, removed_net)


def _all_nodes(netlist: Netlist) -> set[str]:
    nodes = set(netlist.ports)
    for device in netlist.devices:
        nodes.update(device.nodes)
    for a, b, _ in netlist.resistors + netlist.capacitors:
        nodes.update((a, b))
    return nodes


def _pin_key(pin: str):
    device, index = pin.rsplit("_", 1)
    digits = re.sub(r"\D", "", device)
    return (device.rstrip("0123456789"), int(digits) if digits else -1, int(index))


def _eliminate(floating: list[str], graph: dict, caps: dict, names: dict):
    """Removes pieces that hold no device and no name.

    A piece with one or two neighbours, or three (star to delta), is removed by
    its exact DC equivalent, and its capacitance goes to its neighbours in the
    ratio of their conductances. A piece with more neighbours would add more
    resistors than it removes, so it stays, named after its neighbours.
    """
    changed = True
    left = list(floating)
    while changed:
        changed = False
        waiting = []
        for node in left:
            row = graph.get(node, {})
            if len(row) > MAX_STAR:
                waiting.append(node)
                continue
            if not row:
                raise ReduceError(f"piece {node} joins nothing but capacitors")
            changed = True
            total = math.fsum(row.values())
            neighbours = sorted(row)
            for other in neighbours:
                del graph[other][node]
            for i, a in enumerate(neighbours):
                for b in neighbours[i + 1:]:
                    g = row[a] * row[b] / total
                    graph[a][b] = graph[a].get(b, 0.0) + g
                    graph[b][a] = graph[b].get(a, 0.0) + g
            for other, value in caps.pop(node, {}).items():
                del caps[other][node]
                for a in neighbours:
                    share = value * row[a] / total
                    caps.setdefault(a, {})
                    caps[a][other] = caps[a].get(other, 0.0) + share
                    caps[other][a] = caps[other].get(a, 0.0) + share
            del graph[node]
        left = waiting
    for node in left:
        signature = ",".join(sorted(names.get(other, "?") for other in graph[node]))
        names[node] = f"{net_of(node)}__w{hashlib.sha1(signature.encode()).hexdigest()[:8]}"
    if len(set(names[node] for node in left)) < len(left):
        raise ReduceError("two wire pieces share their neighbours")


def write(netlist: Netlist, source: str, envelope: Envelope) -> str:
    lines = [f"* {netlist.name}, reduced by python3 -m skysizer.reduce from Magic's R and C extraction",
             f"* largest grounded coupling fraction {envelope.grounded_fraction:.4f} ({envelope.grounded_net}),"
             f" largest removed time constant {envelope.removed_tau * 1e15:.1f} fs ({envelope.removed_net})",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        lines.append(" ".join([device.name, *device.nodes, *device.rest]))
    for index, (a, b, value) in enumerate(netlist.resistors):
        lines.append(f"Rr{index} {a} {b} {value:.6g}")
    for index, (a, b, value) in enumerate(netlist.capacitors):
        lines.append(f"Cr{index} {a} {b} {value:.6g}")
    lines.append(f".ends {netlist.name}")
    return "\n".join(lines) + "\n"


def check_envelope(envelope: Envelope):
    if envelope.grounded_fraction > ENVELOPE_GROUNDED_FRACTION:
        raise ReduceError(f"grounded coupling fraction {envelope.grounded_fraction:.4f} on {envelope.grounded_net}"
                          f" lies outside the compared envelope {ENVELOPE_GROUNDED_FRACTION}")
    if envelope.removed_tau > ENVELOPE_TAU:
        raise ReduceError(f"removed time constant {envelope.removed_tau * 1e15:.1f} fs on {envelope.removed_net}"
                          f" lies outside the compared envelope {ENVELOPE_TAU * 1e15:.1f} fs")


def reduce_file(source: Path, target: Path, check: bool = True) -> Envelope:
    if not source.is_file():
        raise ReduceError(f"no extracted netlist {source}")
    reduced, envelope = reduce(parse(source.read_text()))
    if check:
        check_envelope(envelope)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(write(reduced, source.name, envelope))
    return envelope


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.reduce")
    parser.add_argument("source", type=Path, nargs="?", default=Path("build/extracted/sram6t_16x16.spice"))
    parser.add_argument("target", type=Path, nargs="?", default=Path("build/reduced/sram6t_16x16.spice"))
    args = parser.parse_args(argv)
    try:
        envelope = reduce_file(args.source, args.target)
    except ReduceError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(f"largest grounded coupling fraction = {envelope.grounded_fraction:.4f} ({envelope.grounded_net})")
    print(f"largest removed time constant = {envelope.removed_tau * 1e15:.1f} fs ({envelope.removed_net})")
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
