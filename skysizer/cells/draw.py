"""Drawing primitives for the periphery cells: vertical transistor stacks, taps, vias and pins.

Every stack has its diffusion along y and its gates across it along x, so a
stack fits a narrow column and grows in height only. Coordinates are in nm.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from .. import rules as r
from .layout import Geometry

CONTACT_SPACE = 180         # Cnt.b
VIA1_SPACE = 220            # V1.b
VIA2 = 190                  # V2.a
VIA2_SPACE = 220            # V2.b
M2_AREA = 144_000           # M2.d, nm2
MN_VIA_ENCLOSURE = 5        # Mn.c, Metal2 and up around a via below or above
MN_VIA_ENDCAP = 50          # Mn.c1
M3_WIDTH = 200
M3_SPACE = 210
# a contacted diffusion row is this wide at least, with no dogbone
STACK_WIDTH_MIN = r.CONT + 2 * r.CONT_ACTIV_ENCLOSURE
# gate poly past the diffusion on the side without a contact pad
GATE_ENDCAP = r.POLY_ENDCAP
# poly pad: contact square with Cnt.d around it
POLY_PAD = r.CONT + 2 * r.CONT_POLY_ENCLOSURE
# a via pad on Metal1 or Metal2: the via with its endcap on every side
VIA1_PAD = r.VIA1 + 2 * r.M1_VIA1_ENDCAP
VIA2_PAD = VIA2 + 2 * MN_VIA_ENDCAP


@dataclass(frozen=True)
class Gate:
    net: str
    length: int
    pad: str = "left"           # left, right or none

    def __post_init__(self):
        if self.pad not in ("left", "right", "none"):
            raise ValueError(f"gate {self.net}: pad {self.pad}")
        if self.length < r.POLY_WIDTH:
            raise ValueError(f"gate {self.net}: length {self.length} nm is below {r.POLY_WIDTH}")


@dataclass
class Stack:
    """Where a drawn stack put its rows: contact rows by node index and gates in order."""

    kind: str
    x: int
    width: int
    bottom: int
    top: int
    nodes: list[tuple[str | None, int]] = field(default_factory=list)      # net, y of the row's centre
    gates: list[tuple[str, int, int]] = field(default_factory=list)         # net, y0, y1
    pads: list[tuple[str, int, int]] = field(default_factory=list)          # net, x and y of a poly contact centre

    @property
    def left(self) -> int:
        return self.x - self.width // 2

    @property
    def right(self) -> int:
        return self.left + self.width

    def node_y(self, net: str) -> list[int]:
        return [y for name, y in self.nodes if name == net]


def contact_count(width: int) -> int:
    usable = width - 2 * r.CONT_ACTIV_ENCLOSURE
    return max(1, (usable + CONTACT_SPACE) // (r.CONT + CONTACT_SPACE))


def contact_row(g: Geometry, x_center: int, y_center: int, width: int, net: str) -> None:
    """Contacts across a diffusion of the given width, centred, with Metal1 over them all.

    The Metal1 takes its endcap along y, so that it keeps M1.b from a poly pad's Metal1 beside the stack.
    """
    count = contact_count(width)
    span = count * r.CONT + (count - 1) * CONTACT_SPACE
    x0 = x_center - span // 2
    for index in range(count):
        cx = x0 + index * (r.CONT + CONTACT_SPACE)
        g.add("Cont", cx, y_center - r.CONT // 2, cx + r.CONT, y_center + r.CONT // 2, net)
    g.add("Metal1", x0, y_center - r.CONT // 2 - r.M1_ENDCAP, x0 + span, y_center + r.CONT // 2 + r.M1_ENDCAP, net)


def stack(g: Geometry, kind: str, x: int, bottom: int, width: int, terminals: list) -> Stack:
    """A diffusion column of the given width, centred on x, from bottom upward.

    terminals alternates nodes and gates, starting and ending with a node. A node is
    a net name, which gets a contact row, or None, which leaves a plain diffusion
    gap between two series gates. A gate is a Gate, drawn across the column.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"stack kind {kind}")
    if width < STACK_WIDTH_MIN or width % 5:
        raise ValueError(f"stack width {width} nm must be on the 5 nm grid and at least {STACK_WIDTH_MIN}")
    if len(terminals) < 3 or len(terminals) % 2 == 0:
        raise ValueError("a stack alternates node, gate, node and ends on a node")
    nodes, gates = terminals[0::2], terminals[1::2]
    if any(not isinstance(gate, Gate) for gate in gates) or any(isinstance(node, Gate) for node in nodes):
        raise ValueError("a stack alternates node, gate, node and ends on a node")
    if nodes[0] is None or nodes[-1] is None:
        raise ValueError("both ends of a stack need a contact row")

    s = Stack(kind, x, width, bottom, bottom)
    y = bottom + r.CONT_ACTIV_ENCLOSURE
    s.nodes.append((nodes[0], y + r.CONT // 2))
    contact_row(g, x, y + r.CONT // 2, width, nodes[0])
    y += r.CONT
    for index, gate in enumerate(gates):
        after = nodes[index + 1]
        y += r.CONT_GATE_SPACE if nodes[index] is not None else 0
        gate_low = y
        gate_high = y + gate.length
        s.gates.append((gate.net, gate_low, gate_high))
        _gate(g, s, gate, gate_low)
        if after is None:
            y = gate_high + _series_gap(gate, gates[index + 1] if index + 1 < len(gates) else None)
            s.nodes.append((None, gate_high + (y - gate_high) // 2))
        else:
            y = gate_high + r.CONT_GATE_SPACE
            s.nodes.append((after, y + r.CONT // 2))
            contact_row(g, x, y + r.CONT // 2, width, after)
            y += r.CONT
    s.top = y + r.CONT_ACTIV_ENCLOSURE
    g.add("Activ", s.left, bottom, s.right, s.top)
    return s


def _series_gap(gate: Gate, following: Gate | None) -> int:
    """Diffusion between two series gates with no contact: poly space past both pads' overhangs."""
    if following is None:
        raise ValueError("a stack ends on a contacted node")
    overhang = sum(max(0, (POLY_PAD - each.length) // 2) for each in (gate, following) if each.pad != "none")
    return r.POLY_SPACE + overhang


def _gate(g: Geometry, s: Stack, gate: Gate, low: int) -> None:
    high = low + gate.length
    left, right = s.left - GATE_ENDCAP, s.right + GATE_ENDCAP
    middle = low + gate.length // 2
    if gate.pad == "left":
        cx = s.left - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
        left = cx - POLY_PAD // 2
    elif gate.pad == "right":
        cx = s.right + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2
        right = cx + POLY_PAD // 2
    g.add("GatPoly", left, low, right, high, gate.net)
    if gate.pad == "none":
        return
    pad_low = middle - POLY_PAD // 2
    g.add("GatPoly", cx - POLY_PAD // 2, pad_low, cx + POLY_PAD // 2, pad_low + POLY_PAD, gate.net)
    g.add("Cont", cx - r.CONT // 2, middle - r.CONT // 2, cx + r.CONT // 2, middle + r.CONT // 2, gate.net)
    g.add("Metal1", cx - r.CONT // 2, middle - r.CONT // 2 - r.M1_ENDCAP,
          cx + r.CONT // 2, middle + r.CONT // 2 + r.M1_ENDCAP, gate.net)
    s.pads.append((gate.net, cx, middle))


def pad_x(s: Stack, side: str) -> int:
    """x of the poly contact centre that a gate pad on that side of the stack gets."""
    if side == "left":
        return s.left - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
    return s.right + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2


def p_implant(g: Geometry, stacks: list[Stack], net: str = "") -> tuple[int, int, int, int]:
    """pSD over PMOS stacks: pSD.c around the diffusion and pSD.i around every gate."""
    x0 = min(s.left for s in stacks) - max(r.PSD_PMOS_ENCLOSURE, r.PSD_PGATE_ENCLOSURE)
    x1 = max(s.right for s in stacks) + max(r.PSD_PMOS_ENCLOSURE, r.PSD_PGATE_ENCLOSURE)
    y0 = min(min(s.bottom for s in stacks) - r.PSD_PMOS_ENCLOSURE,
             min(low for s in stacks for _, low, _ in s.gates) - r.PSD_PGATE_ENCLOSURE)
    y1 = max(max(s.top for s in stacks) + r.PSD_PMOS_ENCLOSURE,
             max(high for s in stacks for _, _, high in s.gates) + r.PSD_PGATE_ENCLOSURE)
    g.add("pSD", x0, y0, x1, y1, net)
    return x0, y0, x1, y1


def tap(g: Geometry, kind: str, x0: int, y0: int, x1: int, y1: int, net: str) -> None:
    """A tie along x: 'sub' is P+ to the substrate (pSD drawn), 'well' is N+ in an N-well drawn by the caller.

    Act.d and pSD.k hold for merged shapes, so a tap that stands alone must be drawn at least
    410 by 300 nm (Activ) and 640 by 300 nm (pSD) by the caller; a tap that merges with
    other diffusion or implant can be smaller.
    """
    if kind not in ("sub", "well"):
        raise ValueError(f"tap kind {kind}")
    if y1 - y0 < STACK_WIDTH_MIN:
        raise ValueError(f"a tap is {STACK_WIDTH_MIN} nm tall at least")
    g.add("Activ", x0, y0, x1, y1, net)
    y_center = (y0 + y1) // 2
    count = contact_count(x1 - x0)
    span = count * r.CONT + (count - 1) * CONTACT_SPACE
    first = (x0 + x1) // 2 - span // 2
    for index in range(count):
        cx = first + index * (r.CONT + CONTACT_SPACE)
        g.add("Cont", cx, y_center - r.CONT // 2, cx + r.CONT, y_center + r.CONT // 2, net)
    g.add("Metal1", first - r.M1_ENDCAP, y_center - r.CONT // 2, first + span + r.M1_ENDCAP, y_center + r.CONT // 2, net)
    if kind == "sub":
        g.add("pSD", x0 - r.PSD_TIE_ENCLOSURE, y0 - r.PSD_TIE_ENCLOSURE, x1 + r.PSD_TIE_ENCLOSURE,
              y1 + r.PSD_TIE_ENCLOSURE, net)


def via1(g: Geometry, x: int, y: int, net: str) -> None:
    """Via1 centred on (x, y) with square pads on Metal1 and Metal2."""
    half = r.VIA1 // 2
    g.add("Via1", x - half, y - half, x + half, y + half, net)
    g.add("Metal1", x - VIA1_PAD // 2, y - VIA1_PAD // 2, x + VIA1_PAD // 2, y + VIA1_PAD // 2, net)
    g.add("Metal2", x - VIA1_PAD // 2, y - VIA1_PAD // 2, x + VIA1_PAD // 2, y + VIA1_PAD // 2, net)


def via2(g: Geometry, x: int, y: int, net: str) -> None:
    """Via2 centred on (x, y) with square pads on Metal2 and Metal3."""
    half = VIA2 // 2
    g.add("Via2", x - half, y - half, x + half, y + half, net)
    g.add("Metal2", x - VIA2_PAD // 2, y - VIA2_PAD // 2, x + VIA2_PAD // 2, y + VIA2_PAD // 2, net)
    g.add("Metal3", x - VIA2_PAD // 2, y - VIA2_PAD // 2, x + VIA2_PAD // 2, y + VIA2_PAD // 2, net)


def wire(g: Geometry, layer: str, x0: int, y0: int, x1: int, y1: int, width: int, net: str) -> None:
    """A straight wire from one centre point to another, horizontal or vertical, with square ends of half its width."""
    if x0 != x1 and y0 != y1:
        raise ValueError(f"{net}: a wire runs along x or y")
    half = width // 2
    g.add(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def pin(g: Geometry, layer: str, net: str, box: tuple[int, int, int, int]) -> None:
    """A port: the shape on its metal and a label at its centre, which to_cell turns into a pin shape."""
    g.add(layer, *box, net)
    g.labels.append((layer, net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))
