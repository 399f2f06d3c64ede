"""Layout of the sense amplifier, in one column of the bitcell's width."""

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as r
from ..sizing.cell_sizes import Sizes
from . import draw
from .draw import Gate
from .floorplan import ColumnFrame, frames
from .layout import Geometry, up5
from .sense_amp import NAME, checked


def _box(g: Geometry, layer: str, x0: int, y0: int, x1: int, y1: int, net: str) -> None:
    g.add(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)


VIA1_M1 = 210              # Metal1 width of a via pad


def _via1(g: Geometry, x: int, y: int, net: str, m1: int = VIA1_M1, m2: bool = False, down: int = 0, up: int = 0) -> None:
    """Via1 with a Metal1 pad m1 wide and 290 tall, and optionally a Metal2 pad 500 by 290.

    A pad that stands alone grows by down or up along y, or takes m1 = 320, to reach M1.d,
    and the Metal2 pad is wide for M2.d.
    """
    half = r.VIA1 // 2
    g.add("Via1", x - half, y - half, x + half, y + half, net)
    if m1:
        g.add("Metal1", x - m1 // 2, y - 145 - down, x + m1 // 2, y + 145 + up, net)
    if m2:
        g.add("Metal2", x - 250, y - 145, x + 250, y + 145, net)


def _via2(g: Geometry, x: int, y: int, net: str) -> None:
    half = draw.VIA2 // 2
    g.add("Via2", x - half, y - half, x + half, y + half, net)


def _m3(g: Geometry, x: int, y0: int, y1: int, net: str) -> None:
    """A vertical Metal3 line between two via centres, with the via endcap past each."""
    g.add("Metal3", x - 100, min(y0, y1) - 145, x + 100, max(y0, y1) + 145, net)


TRACK_LENGTH_MIN = 720     # M2.d at 200 nm wide


def _track(g: Geometry, y: int, x0: int, x1: int, net: str) -> None:
    """A horizontal Metal2 track between two via centres, with the via endcap past each.

    A short track grows at the x0 end, which callers put on the cell's outer side.
    """
    low, high = min(x0, x1) - 145, max(x0, x1) + 145
    short = TRACK_LENGTH_MIN - (high - low)
    if short > 0:
        low, high = (low - short, high) if x0 < x1 else (low, high + short)
    g.add("Metal2", low, y - 100, high, y + 100, net)


def _rail(g: Geometry, y: int, net: str, left: int, right: int) -> None:
    g.add("Metal2", left, y - 100, right, y + 100, net)


TRACK_PITCH = 410
ROW_HALF = r.CONT // 2 + r.M1_ENDCAP        # half height of a contact row's Metal1
# a VDD row between two contact rows: their Metal1 lies 510 - 130 nm away, less M1.b
VDD_PAD_HALF = 200
VIA1_PAD_HALF = 145
# the S and SB risers on Metal3, either side of the SAE line
RISER_OFFSET = 520


@dataclass(frozen=True)
class Across:
    """x of the cell's columns and lines, from the bitcell column's edges and its middle.

    What faces a mirrored neighbour keeps half of its rule from the edge. The latch and its
    gate pads are placed about the middle, so a narrower column brings the two groups closer.
    """

    left: int
    right: int

    @classmethod
    def of(cls, frame: ColumnFrame) -> "Across":
        return cls(frame.left, frame.right)

    def mirror(self, x: int) -> int:
        return self.left + self.right - x

    @property
    def middle(self) -> int:
        return (self.left + self.right) // 2

    @property
    def vss_x(self) -> int:
        return self.left + draw.M3_SPACE // 2 + draw.M3_WIDTH // 2

    @property
    def vdd_x(self) -> int:
        return self.mirror(self.vss_x)

    @property
    def pad(self) -> int:
        """Gate pads of the left pmos and pair stacks, Gat.b from their mirror images."""
        return self.middle - r.POLY_SPACE // 2 - draw.POLY_PAD // 2

    @property
    def wire_x(self) -> int:
        """The S wire, whose Metal2 track end keeps half of M2.b from the edge."""
        return self.left + r.M2_SPACE // 2 + VIA1_PAD_HALF

    @property
    def sb_up(self) -> int:
        return self.middle - RISER_OFFSET

    @property
    def s_up(self) -> int:
        return self.mirror(self.sb_up)

    def check(self) -> None:
        line = draw.M3_WIDTH + draw.M3_SPACE
        if self.sb_up - self.vss_x < line or self.middle - self.sb_up < line:
            raise ValueError(f"{NAME}: a column {self.right - self.left} nm wide leaves no room for the SB riser")


def _across(across: Across | None) -> Across:
    return across or Across.of(frames()[0])


def logic_x(width: int, across: Across | None = None) -> int:
    """x of the left logic column: as far out as its outer gate pads allow (Gat.b to the left
    neighbour's mirror image), and its output line 410 nm from the VSS line."""
    a = _across(across)
    x = max(a.vss_x + TRACK_PITCH - 5,
            a.left + r.POLY_SPACE // 2 + draw.POLY_PAD // 2 + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2 + width // 2)
    if x + width // 2 + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2 + draw.POLY_PAD // 2 > a.middle - r.POLY_SPACE // 2:
        raise ValueError(f"{NAME}: logic devices {width} nm wide do not fit two columns across the cell")
    return x


def latch_x(width: int, across: Across | None = None) -> int:
    """x of the left isolation and latch PMOS stack, its gate pads on the pad column; its VDD row's
    via pad must keep M1.b from the S wire on the outer side."""
    a = _across(across)
    x = a.pad - width // 2 - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
    if x - VIA1_M1 // 2 - (a.wire_x + r.M1_WIDTH // 2) < r.M1_SPACE:
        raise ValueError(f"{NAME}: a {width} nm latch PMOS stack leaves its VDD via within M1.b of the S wire")
    return x


def _mirror(x: int, across: Across | None = None) -> int:
    return _across(across).mirror(x)


def _nm(value_um: float) -> int:
    return int(round(value_um * 1000))


TIE_HEIGHT = 410           # Act.d with the 300 nm width


def _well_tap(g: Geometry, x0: int, y0: int, net: str) -> tuple[int, int]:
    """N+ tie 300 wide with one contact and Metal1 only over the contact and its endcaps along y."""
    size = draw.STACK_WIDTH_MIN
    g.add("Activ", x0, y0, x0 + size, y0 + TIE_HEIGHT, net)
    cx, cy = x0 + size // 2, y0 + TIE_HEIGHT // 2
    g.add("Cont", cx - r.CONT // 2, cy - r.CONT // 2, cx + r.CONT // 2, cy + r.CONT // 2, net)
    g.add("Metal1", cx - r.CONT // 2, cy - r.CONT // 2 - r.M1_ENDCAP, cx + r.CONT // 2, cy + r.CONT // 2 + r.M1_ENDCAP, net)
    return cx, cy


def _sub_tap(g: Geometry, x0: int, y0: int, net: str) -> tuple[int, int]:
    cx, cy = _well_tap(g, x0, y0, net)
    # pSD.k asks 0.25 um2, more than the enclosure alone gives
    half = 250
    g.add("pSD", cx - half, cy - half, cx + half, cy + half, net)
    return cx, cy


def _tap_above(psd_top: int) -> int:
    return up5(psd_top + r.PSD_NPLUS_SPACE)


class _Column:
    """One logic column: an NMOS stack with its PMOS stack above, pads toward the cell's middle."""

    def __init__(self, x: int, pad_side: str):
        self.x = x
        self.pad_side = pad_side
        self.outer_side = "left" if pad_side == "right" else "right"
        toward = 1 if pad_side == "right" else -1
        self.toward = toward
        self.out_x = x + 5 * toward


def _link(g: Geometry, x: int, y0: int, y1: int, net: str) -> None:
    """A vertical Metal1 wire 160 wide between two pad or row centres."""
    g.add("Metal1", x - 80, min(y0, y1) - 130, x + 80, max(y0, y1) + 130, net)


def _drop(item: dict, width: int) -> int:
    """x of the via that brings an input down onto its gate pad's link.

    The via sits 45 nm toward its own column, which keeps M2.b between the two columns' tracks.
    A narrower NMOS has its pad that much further in already, and the shift would crowd its output link.
    """
    return item["pad_x"] - (45 if item["nmos"].width >= width else 0) * item["column"].toward


def _gate_pair(g: Geometry, across: Across, y0: int, nets: list[dict], w: int, length: int, gap: int):
    """Two mirrored logic columns, NMOS from y0 and PMOS above, every stack centred on its column.

    Each column holds a kind, 'inv', 'nand' or 'pull' (the NMOS stack of a nand with no PMOS),
    its nets a, b (nand and pull) and out, and optionally the widths nmos_w and pmos_w, a count
    of pmos_fingers on a, and an upper PMOS stack of upper_gates series gates on b with its own
    upper width and length. An inverter may take precharge, a (net, width) pair: a PMOS from a to
    VDD gated by that net, in the inverter's PMOS diffusion. w is the width that places the columns.
    Returns the drawn stacks and the rows.
    """
    columns = [_Column(logic_x(w, across), "right"), _Column(across.mirror(logic_x(w, across)), "left")]
    made = []
    for column, net in zip(columns, nets):
        a, out = Gate(net["a"], length, column.pad_side), net["out"]
        if net["kind"] == "inv":
            n_terms = ["VSS", a, out]
        else:
            n_terms = ["VSS", Gate(net["b"], length, column.outer_side), None, a, out]
        nmos = draw.stack(g, "n", column.x, y0, net.get("nmos_w", w), n_terms)
        made.append((column, net, nmos))
    y1 = max(item[2].top for item in made) + gap
    result, extra_vdd = [], []
    for column, net, nmos in made:
        kind, out = net["kind"], net["out"]
        pmos_w = net.get("pmos_w", w)
        upper_w, upper_l = net.get("upper", (pmos_w, length))
        pad_x = draw.pad_x(nmos, column.pad_side)
        outer_x = draw.pad_x(nmos, column.outer_side)
        a_n = [y for n, _, y in nmos.pads if n == net["a"]][-1]
        _via1(g, column.x, nmos.node_y("VSS")[0], "VSS", down=150)
        if kind == "pull":
            b_n = [y for n, _, y in nmos.pads if n == net["b"]][0]
            result.append({"column": column, "nmos": nmos, "pmos": None, "upper": None, "pad_x": pad_x,
                           "outer_x": outer_x, "b_low": b_n})
            continue

        # pmos: one or two stacks on a with their VDD rows facing, so that the VDD row carries
        # enough Metal1 for its via, then the upper stack on b
        fingers = net.get("pmos_fingers", 1)
        if fingers not in (1, 2) or (fingers == 2 and kind != "nand"):
            raise ValueError(f"{NAME}: {fingers} pmos fingers on {out}, where a nand takes one or two and an inverter one")
        a_gate = Gate(net["a"], length, column.pad_side)
        terms = [out, a_gate, "VDD"]
        if "precharge" in net:
            # the input's own pull-up shares the VDD row, gate pad on the outer side
            pull_net, pull_w = net["precharge"]
            if pull_w != pmos_w:
                raise ValueError(f"{NAME}: the pull-up of {net['a']} shares its buffer's diffusion, so it takes "
                                 f"{pmos_w} nm, not {pull_w}")
            terms += [Gate(pull_net, length, column.outer_side), net["a"]]
        pmos = draw.stack(g, "p", column.x, y1, pmos_w, terms)
        stacks = [pmos]
        upper = pmos
        if kind == "nand":
            b_gates = [Gate(net["b"], upper_l, column.outer_side)] * net.get("upper_gates", 1)
            b_terms = [item for gate in b_gates for item in (gate, None)][:-1]
        if fingers == 2:
            second = draw.stack(g, "p", column.x, pmos.top + r.ACTIV_SPACE, pmos_w, ["VDD", a_gate, out])
            _link(g, column.x, pmos.node_y("VDD")[0], second.node_y("VDD")[0], "VDD")
            upper = draw.stack(g, "p", column.x, second.top + r.ACTIV_SPACE, upper_w, [out] + b_terms + ["VDD"])
            _link(g, column.x, second.node_y(out)[0], upper.node_y(out)[0], out)
            _via1(g, column.x, upper.node_y("VDD")[0], "VDD", up=150)
            extra_vdd.append(upper.node_y("VDD")[0])
            stacks.append(second)
        elif kind == "nand":
            upper = draw.stack(g, "p", column.x, pmos.top + r.ACTIV_SPACE, upper_w, ["VDD"] + b_terms + [out])
            _link(g, column.x, pmos.node_y("VDD")[0], upper.node_y("VDD")[0], "VDD")
            stacks.append(upper)

        # inputs, output and supplies
        a_p = [y for stack in stacks for n, _, y in stack.pads if n == net["a"]][-1]
        pull = None
        if "precharge" in net:
            a_row = pmos.node_y(net["a"])[0]
            _box(g, "Metal1", column.x, a_row - ROW_HALF, pad_x, a_row + ROW_HALF, net["a"])
            a_p = a_row
            # the gate pad's via rises to the height of the input's row, beside it on the outer side
            pull = a_row
            pad_y = [y for n, _, y in pmos.pads if n == pull_net][0]
            pull_x = draw.pad_x(pmos, column.outer_side)
            _link(g, pull_x, pad_y, pull, pull_net)
            _via1(g, pull_x, pull, pull_net, down=80, up=80)
        _link(g, pad_x, a_n, a_p, net["a"])
        _link(g, column.x, nmos.node_y(out)[0], pmos.node_y(out)[0], out)
        if pull is None:
            _via1(g, column.x, pmos.node_y("VDD")[0], "VDD", up=150 if kind == "inv" else 0)
        else:
            # rows above and below and links on both sides leave the VDD row's pad little room, so
            # it fills the space between the two links for M1.d
            vdd_row = pmos.node_y("VDD")[0]
            _via1(g, column.x, vdd_row, "VDD")
            _box(g, "Metal1", pull_x + column.toward * (VIA1_M1 // 2 + r.M1_SPACE), vdd_row - VDD_PAD_HALF,
                 pad_x - column.toward * (r.M1_WIDTH // 2 + r.M1_SPACE), vdd_row + VDD_PAD_HALF, "VDD")
        rows = [stack.node_y(out)[-1] for stack in stacks if stack.node_y(out)]
        if kind == "nand":
            b_n = [y for n, _, y in nmos.pads if n == net["b"]][0]
            b_p = [y for n, _, y in upper.pads if n == net["b"]][-1]
            _link(g, outer_x, b_n, b_p, net["b"])
            for index, y in enumerate(rows):
                _via1(g, column.out_x, y, out, m2=True, up=150 if index == len(rows) - 1 else 0)
                _via2(g, column.out_x, y, out)
            _m3(g, column.out_x, rows[0], rows[-1], out)
        result.append({"column": column, "nmos": nmos, "pmos": pmos, "upper": upper, "pad_x": pad_x, "outer_x": outer_x,
                       "stacks": stacks + ([upper] if upper not in stacks else []), "top_out": rows[-1],
                       "pull_rail": pull})
    vss_y = made[0][2].node_y("VSS")[0]
    vdd_y = next(item for item in result if item["pmos"])["pmos"].node_y("VDD")[0]
    _rail(g, vss_y, "VSS", across.left, across.right)
    for y in [vdd_y] + extra_vdd:
        _rail(g, y, "VDD", across.left, across.right)
        _via2(g, across.vdd_x, y, "VDD")

    # implant, well tie and well
    psd = draw.p_implant(g, [stack for item in result if item["pmos"] for stack in item["stacks"]])
    tap_y0 = _tap_above(psd[3])
    cx, cy = _well_tap(g, across.middle - draw.STACK_WIDTH_MIN // 2, tap_y0, "VDD")
    _via1(g, cx, cy, "VDD", m1=320)
    _rail(g, cy, "VDD", across.left, across.right)
    _via2(g, across.vdd_x, cy, "VDD")
    well_bottom = y1 - r.NWELL_PMOS_ENCLOSURE
    well_top = tap_y0 + TIE_HEIGHT + r.NWELL_TIE_ENCLOSURE
    g.add("NWell", across.left, well_bottom, across.right, well_top, "VDD")
    return result, {"y1": y1, "well_top": well_top, "vss": vss_y, "vdd": vdd_y, "tap": cy}


def geometry(sizes: dict[str, float], bitcell: Sizes | None = None) -> Geometry:
    s = checked(sizes)
    frame, _ = frames(bitcell)
    across = Across.of(frame)
    across.check()
    mirror, pad = across.mirror, across.pad
    pair_w, pair_l, tail_l = _nm(s["pair_w"]), _nm(s["pair_l"]), _nm(s["tail_l"])
    pmos_w, pmos_l = _nm(s["pmos_w"]), _nm(s["pmos_l"])
    logic_w, logic_l = _nm(s["logic_w"]), _nm(s["logic_l"])
    keeper_w, keeper_l = _nm(s["keeper_w"]), _nm(s["keeper_l"])
    restore_w, set_fingers = _nm(s["restore_w"]), int(s["set_fingers"])
    precharge_w = _nm(s["precharge_w"])
    g = Geometry(NAME, (across.left, 0, across.right, 0))
    half = r.CONT // 2 + r.M1_ENDCAP

    # isolation and latch pmos, one stack per side on the bit line's side
    well_bottom = frame.nwell_from_edge
    x_p = latch_x(pmos_w, across)
    left = draw.stack(g, "p", x_p, well_bottom + r.NWELL_PMOS_ENCLOSURE, pmos_w,
                      ["BL", Gate("SAE", pmos_l, "right"), "S", Gate("SB", pmos_l, "right"), "VDD"])
    right = draw.stack(g, "p", mirror(x_p), well_bottom + r.NWELL_PMOS_ENCLOSURE, pmos_w,
                       ["BLB", Gate("SAE", pmos_l, "left"), "SB", Gate("S", pmos_l, "left"), "VDD"])
    psd = [draw.p_implant(g, [stack]) for stack in (left, right)]
    # pSD that ends within half of pSD.b of the edge runs out to it and merges with the mirrored neighbour's
    for x0, y0, x1, y1 in psd:
        if x0 - across.left < r.PSD_SPACE // 2:
            g.add("pSD", across.left, y0, x0, y1)
        if across.right - x1 < r.PSD_SPACE // 2:
            g.add("pSD", x1, y0, across.right, y1)
    if draw.pad_x(left, "right") != pad:
        raise ValueError(f"{NAME}: the pmos gate pads miss their column at {pad} nm")

    # bit lines into the isolation devices
    bl_y = left.node_y("BL")[0]
    draw.pin(g, "Metal1", "BL", (frame.bl[0], 0, frame.bl[1], bl_y + half))
    _box(g, "Metal1", frame.bl[0], bl_y - half, x_p + r.CONT // 2, bl_y + half, "BL")
    draw.pin(g, "Metal1", "BLB", (frame.blb[0], 0, frame.blb[1], bl_y + half))
    _box(g, "Metal1", frame.blb[1], bl_y - half, mirror(x_p) - r.CONT // 2, bl_y + half, "BLB")

    # sae of the isolation gates, up to the sae line on metal3
    sae_1 = [y for net, _, y in left.pads if net == "SAE"][0]
    _box(g, "Metal1", pad - 80, sae_1 - 145, mirror(pad) + 80, sae_1 + 145, "SAE")
    _via1(g, across.middle, sae_1, "SAE", m1=0, m2=True)
    _via2(g, across.middle, sae_1, "SAE")

    # supply and well tie above each pmos stack
    vdd_1 = left.node_y("VDD")[0]
    tap_y0 = _tap_above(max(box[3] for box in psd))
    for stack in (left, right):
        _via1(g, stack.x, vdd_1, "VDD")
        cx, cy = _well_tap(g, stack.x - draw.STACK_WIDTH_MIN // 2, tap_y0, "VDD")
        _box(g, "Metal1", stack.x - r.CONT // 2, vdd_1, stack.x + r.CONT // 2, cy, "VDD")
    _rail(g, vdd_1, "VDD", across.left, across.right)
    well_top = tap_y0 + TIE_HEIGHT + r.NWELL_TIE_ENCLOSURE
    g.add("NWell", across.left, well_bottom, across.right, well_top, "VDD")

    # cross links: S to the right gates, SB to the left gates, and both up on metal3
    # The latch offset follows any difference between the loads of S and SB (0.27 fF gave 19 mV),
    # so each link lies between two VDD shields, clear of the ties, and both risers start at the
    # lower link; each link then crosses the other's riser once. The middle shield also keeps
    # the S to SB coupling, which the latch sees twice, off the links.
    link_s = up5(max(vdd_1 + 2 * TRACK_PITCH, cy + 130 + 300 + 100))
    link_sb = link_s + 2 * TRACK_PITCH
    shields = (link_s - TRACK_PITCH, link_s + TRACK_PITCH, link_sb + TRACK_PITCH)
    for y in shields:
        _rail(g, y, "VDD", across.left, across.right)
        for x in (across.vss_x, across.vdd_x):
            _via2(g, x, y, "VDD")
    for x in (across.vss_x, across.vdd_x):
        _via2(g, x, vdd_1, "VDD")
    _m3(g, across.vss_x, vdd_1, shields[-1], "VDD")
    s_up, sb_up = across.s_up, across.sb_up

    # latch nmos with the tail halves in their diffusion
    x_n = pad - pair_w // 2 - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
    n_bottom = well_top + r.NWELL_NPLUS_SPACE
    terms = ["S", Gate("SB", pair_l, "right"), "TAIL", Gate("SAE", tail_l, "right"), "VSS"]
    trial = Geometry("trial", (0, 0, 1, 1))
    probe = draw.stack(trial, "n", x_n, 0, pair_w, terms)
    tail_offset = probe.node_y("TAIL")[0]
    n_bottom = max(n_bottom, shields[-1] + TRACK_PITCH - tail_offset)
    n_left = draw.stack(g, "n", x_n, n_bottom, pair_w, terms)
    n_right = draw.stack(g, "n", mirror(x_n), n_bottom, pair_w,
                         ["SB", Gate("S", pair_l, "left"), "TAIL", Gate("SAE", tail_l, "left"), "VSS"])
    if n_left.left < across.left + r.ACTIV_SPACE // 2:
        raise ValueError(f"{NAME}: a {pair_w} nm pair device does not fit beside its gate pads")

    # S and SB wires beside the stacks, and the gate columns
    s_low, s_high = left.node_y("S")[0], n_left.node_y("S")[0]
    # the S track's Metal2 end keeps half of M2.b from the edge, which a mirrored neighbour shares
    wire = (across.wire_x - r.M1_WIDTH // 2, across.wire_x + r.M1_WIDTH // 2)
    _box(g, "Metal1", wire[0], s_low - half, x_p + r.CONT // 2, s_low + half, "S")
    _box(g, "Metal1", wire[0], s_low - half, wire[1], s_high + half, "S")
    _box(g, "Metal1", wire[0], s_high - half, x_n + r.CONT // 2, s_high + half, "S")
    _box(g, "Metal1", mirror(wire[0]), s_low - half, mirror(x_p) - r.CONT // 2, s_low + half, "SB")
    _box(g, "Metal1", mirror(wire[0]), s_low - half, mirror(wire[1]), s_high + half, "SB")
    _box(g, "Metal1", mirror(wire[0]), s_high - half, mirror(x_n) - r.CONT // 2, s_high + half, "SB")
    sb_low = [y for net, _, y in left.pads if net == "SB"][0]
    sb_high = [y for net, _, y in n_left.pads if net == "SB"][0]
    _link(g, pad, sb_low, sb_high, "SB")
    _link(g, mirror(pad), sb_low, sb_high, "S")

    wire_x = (wire[0] + wire[1]) // 2
    _via1(g, wire_x, link_s, "S")
    _via1(g, mirror(pad), link_s, "S")
    _via2(g, s_up, link_s, "S")
    _track(g, link_s, wire_x, s_up, "S")
    _via1(g, mirror(wire_x), link_sb, "SB")
    _via1(g, pad, link_sb, "SB")
    _via2(g, sb_up, link_sb, "SB")
    _track(g, link_sb, mirror(wire_x), sb_up, "SB")

    # tail halves joined on metal2
    tail_y = n_left.node_y("TAIL")[0]
    for stack in (n_left, n_right):
        _via1(g, stack.x, tail_y, "TAIL", m1=320)
    _track(g, tail_y, n_left.x, n_right.x, "TAIL")

    # sae of the tail gates, up to the sae line clear of the tail track
    sae_2 = [y for net, _, y in n_left.pads if net == "SAE"][0]
    _box(g, "Metal1", pad - 80, sae_2 - 145, mirror(pad) + 80, sae_2 + 145, "SAE")
    sae_via = tail_y + 100 + r.M2_SPACE + 145
    _box(g, "Metal1", across.middle - 80, sae_2, across.middle + 80, sae_via + 145, "SAE")
    _via1(g, across.middle, sae_via, "SAE", m2=True)
    _via2(g, across.middle, sae_via, "SAE")

    # substrate ties above the pair, VSS rail on them
    vss_row = n_left.node_y("VSS")[0]
    tie_y0 = up5(max(n_left.top + 225, sae_via + 145 + r.M2_SPACE + 100 - TIE_HEIGHT // 2))
    for stack in (n_left, n_right):
        tx, ty = _sub_tap(g, stack.x - draw.STACK_WIDTH_MIN // 2, tie_y0, "VSS")
        _box(g, "Metal1", stack.x - r.CONT // 2, vss_row, stack.x + r.CONT // 2, ty, "VSS")
        _via1(g, tx, ty, "VSS")
    vss_2 = ty
    _rail(g, vss_2, "VSS", across.left, across.right)

    # output logic: buffers, set gate and reset pull-down, output stage with its keeper
    out_left, out_right = logic_x(logic_w, across) + 5, mirror(logic_x(logic_w, across) + 5)
    a_base = up5(max(ty + 250 + r.NWELL_NPLUS_SPACE, vss_2 + TRACK_PITCH - 150))
    pull = ("PRE_N", precharge_w)
    buffers, a = _gate_pair(g, across, a_base, [{"kind": "inv", "a": "SB", "out": "SBN", "nmos_w": restore_w,
                                                 "precharge": pull},
                                                {"kind": "inv", "a": "S", "out": "SN", "nmos_w": restore_w,
                                                 "precharge": pull}],
                            logic_w, logic_l, r.NWELL_NPLUS_SPACE + r.NWELL_PMOS_ENCLOSURE)
    pre_rail = buffers[0]["pull_rail"]
    draw.pin(g, "Metal2", "PRE_N", (across.left, pre_rail - 100, across.right, pre_rail + 100))
    in_track = a["vss"] + TRACK_PITCH
    out_track = in_track + 500
    drops = [_drop(item, logic_w) for item in buffers]
    for net, up, drop in (("SB", sb_up, drops[0]), ("S", s_up, drops[1])):
        _via2(g, up, in_track, net)
        _track(g, in_track, up, drop, net)
        _via1(g, drop, in_track, net)
    _m3(g, sb_up, link_s, in_track, "SB")
    _m3(g, s_up, link_s, in_track, "S")
    for item, net, x in ((buffers[0], "SBN", out_left), (buffers[1], "SN", out_right)):
        _via1(g, x, out_track, net, m2=True)
        _via2(g, x, out_track, net)

    b_base = up5(a["well_top"] + r.NWELL_NPLUS_SPACE)
    gates, b = _gate_pair(g, across, b_base, [{"kind": "nand", "a": "SBN", "b": "SAE", "out": "SETN", "pmos_w": restore_w},
                                      {"kind": "pull", "a": "SN", "b": "SAE", "out": "Q"}],
                          logic_w, logic_l, r.NWELL_NPLUS_SPACE + r.NWELL_PMOS_ENCLOSURE)
    in_track = [y for net, _, y in gates[0]["nmos"].pads if net == "SBN"][0]
    for item, net, x in ((gates[0], "SBN", out_left), (gates[1], "SN", out_right)):
        _m3(g, x, out_track, in_track, net)
        _via2(g, x, in_track, net)
        drop = _drop(item, logic_w)
        _track(g, in_track, x, drop, net)
        # the pull-down's input pad has no link to a pmos gate, so its via pad grows for M1.d
        _via1(g, drop, in_track, net, down=150 if item["pmos"] is None else 0)
    sae_rail = in_track + TRACK_PITCH
    draw.pin(g, "Metal2", "SAE", (across.left, sae_rail - 100, across.right, sae_rail + 100))
    for item in gates:
        _via1(g, item["outer_x"], sae_rail, "SAE")
    _link(g, gates[1]["outer_x"], gates[1]["b_low"], sae_rail, "SAE")
    _via2(g, across.middle, sae_rail, "SAE")
    _m3(g, across.middle, sae_1, sae_rail, "SAE")

    # Q of the pull-down rises on metal1 to the height of SETN's lower output row
    pull = gates[1]
    q_rise = gates[0]["pmos"].node_y("SETN")[0]
    _link(g, pull["column"].x, pull["nmos"].node_y("Q")[0], q_rise, "Q")
    _via1(g, out_right, q_rise, "Q", m2=True)
    _via2(g, out_right, q_rise, "Q")

    c_base = up5(b["well_top"] + r.NWELL_NPLUS_SPACE)
    latch, c = _gate_pair(g, across, c_base, [{"kind": "nand", "a": "SETN", "b": "QN", "out": "Q", "nmos_w": restore_w,
                                       "pmos_fingers": set_fingers, "upper": (keeper_w, keeper_l), "upper_gates": 2},
                                      {"kind": "inv", "a": "Q", "out": "QN", "nmos_w": restore_w, "pmos_w": restore_w}],
                          logic_w, logic_l, r.NWELL_NPLUS_SPACE + r.NWELL_PMOS_ENCLOSURE + 100)
    in_track = [y for net, _, y in latch[0]["nmos"].pads if net == "SETN"][0]
    for item, net, x, start in ((latch[0], "SETN", out_left, gates[0]["upper"].node_y("SETN")[-1]),
                                (latch[1], "Q", out_right, q_rise)):
        _m3(g, x, start, in_track, net)
        _via2(g, x, in_track, net)
        drop = _drop(item, logic_w)
        _track(g, in_track, x, drop, net)
        _via1(g, drop, in_track, net)
    q_track, qn_track = in_track + TRACK_PITCH, in_track + 2 * TRACK_PITCH
    q_drop = _drop(latch[1], logic_w)
    _box(g, "Metal1", q_drop - 105, in_track, q_drop + 105, q_track, "Q")
    for track, net, source, target in ((q_track, "Q", latch[0], q_drop),
                                       (qn_track, "QN", latch[1], latch[0]["outer_x"])):
        x = source["column"].x
        _via1(g, x, track, net)
        # fill the notch between this pad and the pad of the output row above it
        row = source["pmos"].node_y(net)[0]
        if row - track < 290 + r.M1_SPACE:
            _box(g, "Metal1", x - 105, track, x + 105, row, net)
        _track(g, track, x, target, net)
        _via1(g, target, track, net)

    # Q leaves upward on metal3, supplies join on metal3
    top = c["well_top"]
    q_low = latch[0]["top_out"]
    draw.pin(g, "Metal3", "Q", (out_left - 100, q_low, out_left + 100, top))
    _m3(g, across.vss_x, vss_2, c["vss"], "VSS")
    for y in (vss_2, a["vss"], b["vss"], c["vss"]):
        _via2(g, across.vss_x, y, "VSS")
    _m3(g, across.vdd_x, vdd_1, c["tap"], "VDD")
    g.labels.append(("Metal2", "VDD", across.left + 300, vdd_1))
    g.labels.append(("Metal2", "VSS", across.left + 300, vss_2))

    g.boundary = (across.left, 0, across.right, top)
    g.add("prBoundary", *g.boundary)
    return g

