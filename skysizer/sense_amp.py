"""Sense amplifier of one column: a latch fired by SAE, PMOS isolation from the bit lines and an output stage with a keeper."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import draw, periphery, spicerun, tables
from . import rules as r
from .draw import Gate
from .floorplan import frames
from .layout import Geometry, up5
from .model import Cell, Device, Port, snap_up

NAME = "sram6t_sense_amp"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
VDD = 1.2

# The required split, |mean| + 3 sigma + SENSE_MARGIN_MV, then stays near 80 mV, which the
# slowest cell (39 uA at ss 125 C) puts on a 20 fF bit line in about 40 ps of WLEN.
OFFSET_SIGMA_MV = 18.0
# the pair keeps at least 1 V of gate drive when SAE fires with S = SB = VDD
TAIL_NODE_MAX_V = 0.2
# the latch PMOS must not hold up the falling node against a pair device
PMOS_SHARE_MAX = 0.5
# the Q pull-down must overcome the keeper by this much at every corner, with mismatch
KEEPER_RATIO_MIN = 2.0
# Q's set PMOS against the reset stack's net current, because the set edge has one gate more
SET_DRIVE_RATIO = 2.0
# narrowest diffusion that draw.stack can contact
STACK_WIDTH_UM = 0.30

KEYS = ("pair_w", "pair_l", "tail_w", "tail_l", "pmos_w", "pmos_l", "logic_w", "logic_l", "keeper_w", "keeper_l",
        "restore_w", "set_fingers")


class SizingError(ValueError):
    pass


def pair_size(sigma_mv: float = OFFSET_SIGMA_MV, lengths=tables.LENGTHS_UM) -> tuple[float, float]:
    """W and L of each pair device for a pair sigma of sqrt(2) sigma_vt.

    The Pelgrom estimate holds for any W x L, but the tail and PMOS rules look the pair up in
    the device tables, which interpolate in 1/L between 0.13 and 0.18 um (22 to 67 % off near
    threshold midway, by the tables' own note) and refuse longer devices. The length is
    therefore the shortest table length at which the width stays inside the tables.
    """
    a_vt = tables.mismatch().a_vt["nmos"]
    area = (a_vt * math.sqrt(2) / (sigma_mv * 1e-3)) ** 2
    widest = tables.WIDTHS_UM["nmos"][-1]
    for length in sorted(lengths):
        width = max(STACK_WIDTH_UM, snap_up(area / length))
        if width <= widest:
            return width, length
    raise SizingError(f"a pair sigma of {sigma_mv} mV needs {area:.3f} um2, wider than {widest} um at every table length")


def pair_sigma_mv(width: float, length: float) -> float:
    return math.sqrt(2) * tables.mismatch().sigma_vt("nmos", width, length) * 1e3


def tail_node(pair_w: float, pair_l: float, tail_w: float, tail_l: float, corner: str = "tt") -> float:
    """Tail node at the instant SAE fires: both pair devices at S = SB = VDD against both tail halves."""
    table = tables.tables()["nmos"]
    pair, tail = table.sized(corner, pair_w, pair_l), table.sized(corner, tail_w, tail_l)
    node = np.linspace(0, VDD / 2, 1201)
    excess = pair.channel(VDD - node, VDD - node, node) - tail.channel(VDD, node)
    return float(node[np.argmax(excess <= 0)])


def tail_size(pair_w: float, pair_l: float, limit: float = TAIL_NODE_MAX_V) -> tuple[float, float]:
    """Each tail half shares its pair device's diffusion and width; the length is the longest of
    the tables that keeps the tail node within the limit, because the tail carries the latch's
    standby leakage."""
    for length in sorted(tables.LENGTHS_UM, reverse=True):
        if tail_node(pair_w, pair_l, pair_w, length) <= limit:
            return pair_w, length
    raise SizingError(f"no tail length holds the tail node at {limit} V with {pair_w} um halves")


def pmos_share(pair_w: float, pair_l: float, pmos_w: float, pmos_l: float, corner: str = "tt") -> float:
    t = tables.tables()
    pmos = t["pmos"].sized(corner, pmos_w, pmos_l).channel(VDD, VDD)
    return float(pmos / t["nmos"].sized(corner, pair_w, pair_l).channel(VDD, VDD))


def size(sigma_mv: float = OFFSET_SIGMA_MV, tail_limit: float = TAIL_NODE_MAX_V,
         share_limit: float = PMOS_SHARE_MAX, keeper_limit: float = KEEPER_RATIO_MIN) -> dict[str, float]:
    """Sizes in um: the pair from the offset target, the tail from the tail node, the isolation
    and latch PMOS at the narrowest stack, the logic on either read edge at the widest that fits,
    with the set PMOS in fingers of it, and the logic that only restores or holds at the narrowest
    stack. The keeper is the narrowest and longest of the tables, checked against the pull-down.
    All but the pair and the keeper are at the shortest length."""
    pair_w, pair_l = pair_size(sigma_mv)
    tail_w, tail_l = tail_size(pair_w, pair_l, tail_limit)
    pmos_w, pmos_l = STACK_WIDTH_UM, tables.LENGTHS_UM[0]
    share = pmos_share(pair_w, pair_l, pmos_w, pmos_l)
    if share > share_limit:
        raise SizingError(f"a {pmos_w} um PMOS carries {share:.2f} of the pair's current, above {share_limit}")
    logic_w, logic_l = logic_width(), tables.LENGTHS_UM[0]
    keeper_w, keeper_l = STACK_WIDTH_UM, tables.LENGTHS_UM[-1]
    ratio = min(keeper_ratio(logic_w, logic_l, keeper_w, keeper_l, corner.name) for corner in tables.specification_corners())
    if ratio < keeper_limit:
        raise SizingError(f"the Q pull-down carries only {ratio:.2f} times the keeper's current, below {keeper_limit}")
    return {"pair_w": pair_w, "pair_l": pair_l, "tail_w": tail_w, "tail_l": tail_l,
            "pmos_w": pmos_w, "pmos_l": pmos_l, "logic_w": logic_w, "logic_l": logic_l,
            "keeper_w": keeper_w, "keeper_l": keeper_l, "restore_w": STACK_WIDTH_UM,
            "set_fingers": set_fingers(logic_w, logic_l, keeper_w, keeper_l)}


def set_fingers(logic_w: float, logic_l: float, keeper_w: float, keeper_l: float,
                ratio: float = SET_DRIVE_RATIO) -> int:
    """Fingers of the PMOS that sets Q, each logic_w wide.

    Q's set edge passes the SETN gate ahead of this PMOS, one gate more than the reset edge, so
    the PMOS is given ratio times the reset stack's current net of the keeper, at the corner
    where that asks most.
    """
    t = tables.tables()
    widest = tables.WIDTHS_UM["pmos"][-1]
    needed = 0.0
    for corner in tables.specification_corners():
        stack = series_current(t["nmos"].sized(corner.name, logic_w, logic_l), VDD / 2)
        keeper = series_current(t["pmos"].sized(corner.name, keeper_w, keeper_l), VDD / 2)
        # pmos widths past the table scale from its widest row
        finger = float(t["pmos"].sized(corner.name, min(logic_w, widest), logic_l).channel(VDD, VDD / 2))
        finger *= max(1.0, logic_w / widest)
        needed = max(needed, ratio * (stack - keeper) / finger)
    return max(1, math.ceil(needed))


def keeper_ratio(logic_w: float, logic_l: float, keeper_w: float, keeper_l: float, corner: str = "tt") -> float:
    """Current of the Q pull-down stack against the keeper's PMOS pair, both at Q = VDD / 2, with
    each device 3 sigma of threshold mismatch toward the keeper."""
    t, spread = tables.tables(), tables.mismatch()
    nmos = t["nmos"].sized(corner, logic_w, logic_l).shifted(3 * spread.sigma_vt("nmos", logic_w, logic_l))
    keeper = t["pmos"].sized(corner, keeper_w, keeper_l).shifted(-3 * spread.sigma_vt("pmos", keeper_w, keeper_l))
    return series_current(nmos, VDD / 2) / series_current(keeper, VDD / 2)


def series_current(device: tables.SizedDevice, vds: float) -> float:
    """Two equal devices in series, both gates at full drive; the pmos table has no body effect."""
    middle = np.linspace(0, vds, 601)
    upper = device.channel(VDD - middle, vds - middle, middle)
    lower = device.channel(VDD, middle)
    return float(upper[np.argmax(upper <= lower)])


def logic_width() -> float:
    """The widest logic devices, in um, that the two mirrored logic columns hold.

    The logic drives mostly wire (2.4 to 2.8 fF a net in the extraction), so its delay falls
    with width all the way to this limit, and the resolution target is not met at 0.30 um.
    """
    width = 1000 * STACK_WIDTH_UM
    while True:
        try:
            logic_x(int(width + 5))
        except ValueError:
            return round(width / 1000, 3)
        width += 5


def checked(sizes: dict[str, float]) -> dict[str, float]:
    missing = [key for key in KEYS if key not in sizes]
    if missing:
        raise SizingError(f"{NAME}: no size {', '.join(missing)}")
    extra = set(sizes) - set(KEYS)
    if extra:
        raise SizingError(f"{NAME}: unknown size {', '.join(sorted(extra))}")
    for key in KEYS:
        value = sizes[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{NAME}: {key} = {value!r}")
    if sizes["tail_w"] != sizes["pair_w"]:
        raise SizingError(f"{NAME}: the tail halves share the pair's diffusion, so tail_w must equal pair_w")
    if sizes["set_fingers"] != int(sizes["set_fingers"]):
        raise SizingError(f"{NAME}: set_fingers = {sizes['set_fingers']} is not a whole number")
    for key in ("pmos_w", "logic_w", "keeper_w", "restore_w"):
        if sizes[key] < STACK_WIDTH_UM:
            raise SizingError(f"{NAME}: {key} = {sizes[key]} um is narrower than a contacted stack")
    return dict(sizes)


PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("SAE", "INPUT", layer="Metal2"),
    Port("Q", "OUTPUT", layer="Metal3"),
    Port("VDD", "INOUT", "POWER", layer="Metal2"),
    Port("VSS", "INOUT", "GROUND", layer="Metal2"),
]


def _nand(prefix: str, out: str, a: str, b: str, middle: str, w: float, l: float) -> list[Device]:
    """a drives the upper NMOS (at the output), b the lower one (at VSS)."""
    return [Device(f"{prefix}PA", PMOS, out, a, "VDD", "VDD", w, l),
            Device(f"{prefix}PB", PMOS, out, b, "VDD", "VDD", w, l),
            Device(f"{prefix}NA", NMOS, out, a, middle, "VSS", w, l),
            Device(f"{prefix}NB", NMOS, middle, b, "VSS", "VSS", w, l)]


def cell(sizes: dict[str, float]) -> Cell:
    s = checked(sizes)
    pw, pl, tw, tl = s["pair_w"], s["pair_l"], s["tail_w"], s["tail_l"]
    mw, ml, lw, ll = s["pmos_w"], s["pmos_l"], s["logic_w"], s["logic_l"]
    rw, fingers = s["restore_w"], int(s["set_fingers"])
    devices = [
        # latch
        Device("MNL", NMOS, "S", "SB", "TAIL", "VSS", pw, pl),
        Device("MNR", NMOS, "SB", "S", "TAIL", "VSS", pw, pl),
        Device("MTL", NMOS, "TAIL", "SAE", "VSS", "VSS", tw, tl),
        Device("MTR", NMOS, "TAIL", "SAE", "VSS", "VSS", tw, tl),
        Device("MPL", PMOS, "S", "SB", "VDD", "VDD", mw, ml),
        Device("MPR", PMOS, "SB", "S", "VDD", "VDD", mw, ml),
        # isolation
        Device("MIL", PMOS, "S", "SAE", "BL", "VDD", mw, ml),
        Device("MIR", PMOS, "SB", "SAE", "BLB", "VDD", mw, ml),
        # buffers, equal loads on S and SB
        Device("MBNL", NMOS, "SN", "S", "VSS", "VSS", rw, ll),
        Device("MBPL", PMOS, "SN", "S", "VDD", "VDD", lw, ll),
        Device("MBNR", NMOS, "SBN", "SB", "VSS", "VSS", rw, ll),
        Device("MBPR", PMOS, "SBN", "SB", "VDD", "VDD", lw, ll),
    ]
    # a low SB sets Q through SETN, a low S pulls Q down directly
    devices += _nand("MS", "SETN", "SBN", "SAE", "XS", lw, ll)
    # its pmos only restore SETN
    devices[-4:-2] = [replace(device, w_um=rw) for device in devices[-4:-2]]
    devices += [Device("MRNA", NMOS, "Q", "SN", "XR", "VSS", lw, ll),
                Device("MRNB", NMOS, "XR", "SAE", "VSS", "VSS", lw, ll)]
    # output stage: Q = NAND(SETN, QN) with a weak QN pull-up, which the pull-down overrides
    stage = _nand("MQ", "Q", "SETN", "QN", "XQ", rw, ll)
    stage[:2] = [Device(f"MQPA{index}", PMOS, "Q", "SETN", "VDD", "VDD", lw, ll) for index in range(fingers)]
    stage[fingers:fingers] = [Device("MQPB", PMOS, "Q", "QN", "XK", "VDD", s["keeper_w"], s["keeper_l"]),
                              Device("MQPC", PMOS, "XK", "QN", "VDD", "VDD", s["keeper_w"], s["keeper_l"])]
    devices += stage
    devices += [Device("MKN", NMOS, "QN", "Q", "VSS", "VSS", rw, ll),
                Device("MKP", PMOS, "QN", "Q", "VDD", "VDD", rw, ll)]
    return Cell(NAME, list(PORTS), devices)


# layout

def _box(g: Geometry, layer: str, x0: int, y0: int, x1: int, y1: int, net: str) -> None:
    g.add(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)


def _via1(g: Geometry, x: int, y: int, net: str, m1: int = 210, m2: bool = False, down: int = 0, up: int = 0) -> None:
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


LEFT, RIGHT = -175, 2505
TRACK_PITCH = 410
# metal3 columns: supplies on the outer lines, SAE on the middle one
VSS_X, VDD_X = 30, 2300
SAE_X = 1165


def logic_x(width: int) -> int:
    """x of the left logic column: as far out as its outer gate pads allow (Gat.b to the left
    neighbour's mirror image), and its output line 410 nm from the VSS line."""
    x = max(VSS_X + TRACK_PITCH - 5,
            LEFT + r.POLY_SPACE // 2 + draw.POLY_PAD // 2 + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2 + width // 2)
    if x + width // 2 + r.POLY_CONT_ACTIV_SPACE + r.CONT // 2 + draw.POLY_PAD // 2 > (LEFT + RIGHT) // 2 - r.POLY_SPACE // 2:
        raise ValueError(f"{NAME}: logic devices {width} nm wide do not fit two columns across the cell")
    return x


def _mirror(x: int) -> int:
    return LEFT + RIGHT - x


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


def _gate_pair(g: Geometry, y0: int, nets: list[dict], w: int, length: int, gap: int):
    """Two mirrored logic columns, NMOS from y0 and PMOS above, every stack centred on its column.

    Each column holds a kind, 'inv', 'nand' or 'pull' (the NMOS stack of a nand with no PMOS),
    its nets a, b (nand and pull) and out, and optionally the widths nmos_w and pmos_w, a count
    of pmos_fingers on a, and an upper PMOS stack of upper_gates series gates on b with its own
    upper width and length. w is the width that places the columns.
    Returns the drawn stacks and the rows.
    """
    columns = [_Column(logic_x(w), "right"), _Column(_mirror(logic_x(w)), "left")]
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
        pmos = draw.stack(g, "p", column.x, y1, pmos_w, [out, a_gate, "VDD"])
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
        _link(g, pad_x, a_n, a_p, net["a"])
        _link(g, column.x, nmos.node_y(out)[0], pmos.node_y(out)[0], out)
        _via1(g, column.x, pmos.node_y("VDD")[0], "VDD", up=150 if kind == "inv" else 0)
        rows = [stack.node_y(out)[-1] for stack in stacks]
        if kind == "nand":
            b_n = [y for n, _, y in nmos.pads if n == net["b"]][0]
            b_p = [y for n, _, y in upper.pads if n == net["b"]][-1]
            _link(g, outer_x, b_n, b_p, net["b"])
            for index, y in enumerate(rows):
                _via1(g, column.out_x, y, out, m2=True, up=150 if index == len(rows) - 1 else 0)
                _via2(g, column.out_x, y, out)
            _m3(g, column.out_x, rows[0], rows[-1], out)
        result.append({"column": column, "nmos": nmos, "pmos": pmos, "upper": upper, "pad_x": pad_x, "outer_x": outer_x,
                       "stacks": stacks + ([upper] if upper not in stacks else []), "top_out": rows[-1]})
    vss_y = made[0][2].node_y("VSS")[0]
    vdd_y = next(item for item in result if item["pmos"])["pmos"].node_y("VDD")[0]
    _rail(g, vss_y, "VSS", LEFT, RIGHT)
    for y in [vdd_y] + extra_vdd:
        _rail(g, y, "VDD", LEFT, RIGHT)
        _via2(g, VDD_X, y, "VDD")

    # implant, well tie and well
    psd = draw.p_implant(g, [stack for item in result if item["pmos"] for stack in item["stacks"]])
    tap_y0 = _tap_above(psd[3])
    cx, cy = _well_tap(g, 1015, tap_y0, "VDD")
    _via1(g, cx, cy, "VDD", m1=320)
    _rail(g, cy, "VDD", LEFT, RIGHT)
    _via2(g, VDD_X, cy, "VDD")
    well_bottom = y1 - r.NWELL_PMOS_ENCLOSURE
    well_top = tap_y0 + TIE_HEIGHT + r.NWELL_TIE_ENCLOSURE
    g.add("NWell", LEFT, well_bottom, RIGHT, well_top, "VDD")
    return result, {"y1": y1, "well_top": well_top, "vss": vss_y, "vdd": vdd_y, "tap": cy}


def geometry(sizes: dict[str, float]) -> Geometry:
    s = checked(sizes)
    frame, _ = frames()
    if (frame.left, frame.right) != (LEFT, RIGHT):
        raise ValueError(f"{NAME} is drawn for a column from {LEFT} to {RIGHT} nm, the frame is {frame.left} to {frame.right}")
    pair_w, pair_l, tail_l = _nm(s["pair_w"]), _nm(s["pair_l"]), _nm(s["tail_l"])
    pmos_w, pmos_l = _nm(s["pmos_w"]), _nm(s["pmos_l"])
    logic_w, logic_l = _nm(s["logic_w"]), _nm(s["logic_l"])
    keeper_w, keeper_l = _nm(s["keeper_w"]), _nm(s["keeper_l"])
    restore_w, set_fingers = _nm(s["restore_w"]), int(s["set_fingers"])
    g = Geometry(NAME, (LEFT, 0, RIGHT, 0))
    half = r.CONT // 2 + r.M1_ENDCAP

    # isolation and latch pmos, one stack per side on the bit line's side
    pad = 925
    well_bottom = frame.nwell_from_edge
    x_p = pad - pmos_w // 2 - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
    left = draw.stack(g, "p", x_p, well_bottom + r.NWELL_PMOS_ENCLOSURE, pmos_w,
                      ["BL", Gate("SAE", pmos_l, "right"), "S", Gate("SB", pmos_l, "right"), "VDD"])
    right = draw.stack(g, "p", _mirror(x_p), well_bottom + r.NWELL_PMOS_ENCLOSURE, pmos_w,
                       ["BLB", Gate("SAE", pmos_l, "left"), "SB", Gate("S", pmos_l, "left"), "VDD"])
    psd = [draw.p_implant(g, [stack]) for stack in (left, right)]
    if draw.pad_x(left, "right") != pad:
        raise ValueError(f"{NAME}: the pmos gate pads miss their column at {pad} nm")

    # bit lines into the isolation devices
    bl_y = left.node_y("BL")[0]
    draw.pin(g, "Metal1", "BL", (frame.bl[0], 0, frame.bl[1], bl_y + half))
    _box(g, "Metal1", frame.bl[0], bl_y - half, x_p + r.CONT // 2, bl_y + half, "BL")
    draw.pin(g, "Metal1", "BLB", (frame.blb[0], 0, frame.blb[1], bl_y + half))
    _box(g, "Metal1", frame.blb[1], bl_y - half, _mirror(x_p) - r.CONT // 2, bl_y + half, "BLB")

    # sae of the isolation gates, up to the sae line on metal3
    sae_1 = [y for net, _, y in left.pads if net == "SAE"][0]
    _box(g, "Metal1", pad - 80, sae_1 - 145, _mirror(pad) + 80, sae_1 + 145, "SAE")
    _via1(g, SAE_X, sae_1, "SAE", m1=0, m2=True)
    _via2(g, SAE_X, sae_1, "SAE")

    # supply and well tie above each pmos stack
    vdd_1 = left.node_y("VDD")[0]
    tap_y0 = _tap_above(max(box[3] for box in psd))
    for stack in (left, right):
        _via1(g, stack.x, vdd_1, "VDD")
        cx, cy = _well_tap(g, stack.x - draw.STACK_WIDTH_MIN // 2, tap_y0, "VDD")
        _box(g, "Metal1", stack.x - r.CONT // 2, vdd_1, stack.x + r.CONT // 2, cy, "VDD")
    _rail(g, vdd_1, "VDD", LEFT, RIGHT)
    well_top = tap_y0 + TIE_HEIGHT + r.NWELL_TIE_ENCLOSURE
    g.add("NWell", LEFT, well_bottom, RIGHT, well_top, "VDD")

    # cross links: S to the right gates, SB to the left gates, and both up on metal3
    # The latch offset follows any difference between the loads of S and SB (0.27 fF gave 19 mV),
    # so each link lies between two VDD shields, clear of the ties, and both risers start at the
    # lower link; each link then crosses the other's riser once. The middle shield also keeps
    # the S to SB coupling, which the latch sees twice, off the links.
    link_s = up5(max(vdd_1 + 2 * TRACK_PITCH, cy + 130 + 300 + 100))
    link_sb = link_s + 2 * TRACK_PITCH
    shields = (link_s - TRACK_PITCH, link_s + TRACK_PITCH, link_sb + TRACK_PITCH)
    for y in shields:
        _rail(g, y, "VDD", LEFT, RIGHT)
        for x in (VSS_X, VDD_X):
            _via2(g, x, y, "VDD")
    for x in (VSS_X, VDD_X):
        _via2(g, x, vdd_1, "VDD")
    _m3(g, VSS_X, vdd_1, shields[-1], "VDD")
    s_up, sb_up = 1685, 645

    # latch nmos with the tail halves in their diffusion
    x_n = pad - pair_w // 2 - r.POLY_CONT_ACTIV_SPACE - r.CONT // 2
    n_bottom = well_top + r.NWELL_NPLUS_SPACE
    terms = ["S", Gate("SB", pair_l, "right"), "TAIL", Gate("SAE", tail_l, "right"), "VSS"]
    trial = Geometry("trial", (0, 0, 1, 1))
    probe = draw.stack(trial, "n", x_n, 0, pair_w, terms)
    tail_offset = probe.node_y("TAIL")[0]
    n_bottom = max(n_bottom, shields[-1] + TRACK_PITCH - tail_offset)
    n_left = draw.stack(g, "n", x_n, n_bottom, pair_w, terms)
    n_right = draw.stack(g, "n", _mirror(x_n), n_bottom, pair_w,
                         ["SB", Gate("S", pair_l, "left"), "TAIL", Gate("SAE", tail_l, "left"), "VSS"])
    if n_left.left < LEFT + r.ACTIV_SPACE // 2:
        raise ValueError(f"{NAME}: a {pair_w} nm pair device does not fit beside its gate pads")

    # S and SB wires beside the stacks, and the gate columns
    s_low, s_high = left.node_y("S")[0], n_left.node_y("S")[0]
    # the S track's Metal2 end keeps half of M2.b from the edge, which a mirrored neighbour shares
    wire = (-5, 155)
    _box(g, "Metal1", wire[0], s_low - half, x_p + r.CONT // 2, s_low + half, "S")
    _box(g, "Metal1", wire[0], s_low - half, wire[1], s_high + half, "S")
    _box(g, "Metal1", wire[0], s_high - half, x_n + r.CONT // 2, s_high + half, "S")
    _box(g, "Metal1", _mirror(wire[0]), s_low - half, _mirror(x_p) - r.CONT // 2, s_low + half, "SB")
    _box(g, "Metal1", _mirror(wire[0]), s_low - half, _mirror(wire[1]), s_high + half, "SB")
    _box(g, "Metal1", _mirror(wire[0]), s_high - half, _mirror(x_n) - r.CONT // 2, s_high + half, "SB")
    sb_low = [y for net, _, y in left.pads if net == "SB"][0]
    sb_high = [y for net, _, y in n_left.pads if net == "SB"][0]
    _link(g, pad, sb_low, sb_high, "SB")
    _link(g, _mirror(pad), sb_low, sb_high, "S")

    wire_x = (wire[0] + wire[1]) // 2
    _via1(g, wire_x, link_s, "S")
    _via1(g, _mirror(pad), link_s, "S")
    _via2(g, s_up, link_s, "S")
    _track(g, link_s, wire_x, s_up, "S")
    _via1(g, _mirror(wire_x), link_sb, "SB")
    _via1(g, pad, link_sb, "SB")
    _via2(g, sb_up, link_sb, "SB")
    _track(g, link_sb, _mirror(wire_x), sb_up, "SB")

    # tail halves joined on metal2
    tail_y = n_left.node_y("TAIL")[0]
    for stack in (n_left, n_right):
        _via1(g, stack.x, tail_y, "TAIL", m1=320)
    _track(g, tail_y, n_left.x, n_right.x, "TAIL")

    # sae of the tail gates, up to the sae line clear of the tail track
    sae_2 = [y for net, _, y in n_left.pads if net == "SAE"][0]
    _box(g, "Metal1", pad - 80, sae_2 - 145, _mirror(pad) + 80, sae_2 + 145, "SAE")
    sae_via = tail_y + 100 + r.M2_SPACE + 145
    _box(g, "Metal1", SAE_X - 80, sae_2, SAE_X + 80, sae_via + 145, "SAE")
    _via1(g, SAE_X, sae_via, "SAE", m2=True)
    _via2(g, SAE_X, sae_via, "SAE")

    # substrate ties above the pair, VSS rail on them
    vss_row = n_left.node_y("VSS")[0]
    tie_y0 = up5(max(n_left.top + 225, sae_via + 145 + r.M2_SPACE + 100 - TIE_HEIGHT // 2))
    for stack in (n_left, n_right):
        tx, ty = _sub_tap(g, stack.x - draw.STACK_WIDTH_MIN // 2, tie_y0, "VSS")
        _box(g, "Metal1", stack.x - r.CONT // 2, vss_row, stack.x + r.CONT // 2, ty, "VSS")
        _via1(g, tx, ty, "VSS")
    vss_2 = ty
    _rail(g, vss_2, "VSS", LEFT, RIGHT)

    # output logic: buffers, set gate and reset pull-down, output stage with its keeper
    out_left, out_right = logic_x(logic_w) + 5, _mirror(logic_x(logic_w) + 5)
    a_base = up5(max(ty + 250 + r.NWELL_NPLUS_SPACE, vss_2 + TRACK_PITCH - 150))
    buffers, a = _gate_pair(g, a_base, [{"kind": "inv", "a": "SB", "out": "SBN", "nmos_w": restore_w},
                                        {"kind": "inv", "a": "S", "out": "SN", "nmos_w": restore_w}],
                            logic_w, logic_l, r.NWELL_NPLUS_SPACE + r.NWELL_PMOS_ENCLOSURE)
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
    gates, b = _gate_pair(g, b_base, [{"kind": "nand", "a": "SBN", "b": "SAE", "out": "SETN", "pmos_w": restore_w},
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
    draw.pin(g, "Metal2", "SAE", (LEFT, sae_rail - 100, RIGHT, sae_rail + 100))
    for item in gates:
        _via1(g, item["outer_x"], sae_rail, "SAE")
    _link(g, gates[1]["outer_x"], gates[1]["b_low"], sae_rail, "SAE")
    _via2(g, SAE_X, sae_rail, "SAE")
    _m3(g, SAE_X, sae_1, sae_rail, "SAE")

    # Q of the pull-down rises on metal1 to the height of SETN's lower output row
    pull = gates[1]
    q_rise = gates[0]["pmos"].node_y("SETN")[0]
    _link(g, pull["column"].x, pull["nmos"].node_y("Q")[0], q_rise, "Q")
    _via1(g, out_right, q_rise, "Q", m2=True)
    _via2(g, out_right, q_rise, "Q")

    c_base = up5(b["well_top"] + r.NWELL_NPLUS_SPACE)
    latch, c = _gate_pair(g, c_base, [{"kind": "nand", "a": "SETN", "b": "QN", "out": "Q", "nmos_w": restore_w,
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
    _m3(g, VSS_X, vss_2, c["vss"], "VSS")
    for y in (vss_2, a["vss"], b["vss"], c["vss"]):
        _via2(g, VSS_X, y, "VSS")
    _m3(g, VDD_X, vdd_1, c["tap"], "VDD")
    g.labels.append(("Metal2", "VDD", LEFT + 300, vdd_1))
    g.labels.append(("Metal2", "VSS", LEFT + 300, vss_2))

    g.boundary = (LEFT, 0, RIGHT, top)
    g.add("prBoundary", *g.boundary)
    return g


# characterisation

BENCHES = Path(__file__).resolve().parents[1] / "benches"
OFFSET_DECK = BENCHES / "sram6t_sense_amp_offset.sp"
RESOLVE_DECK = BENCHES / "sram6t_sense_amp_resolve.sp"
HOLD_DECK = BENCHES / "sram6t_sense_amp_hold.sp"
STANDBY_DECK = BENCHES / "sram6t_sense_amp_standby.sp"
OFFSET_SAMPLES = 200
CORNER_OFFSET_SAMPLES = 40
FIRST_SEED = 1
# the SAE trigger is moved until the split at SAE's 50 % crossing lies within this of the target
SPLIT_TOLERANCE_MV = 2.0


def with_split(deck: str, split_mv: float) -> str:
    text, found = re.subn(r"(?m)^\.param split=.*$", f".param split={split_mv / 1000:.5f}", deck)
    if found != 1:
        raise ValueError("the deck has no '.param split=' line")
    return text


def _run(job) -> str:
    deck, folder, netlists, process, temp, seed = job
    return spicerun.run_deck(deck, folder, netlists, process, temp, seed)


def offset_samples(folder: Path, netlist: Path, corner: tables.Corner, seeds, workers: int) -> list[float]:
    """Input offset of each seed in mV; positive when BL must lie above BLB for Q = 1."""
    deck = OFFSET_DECK.read_text()
    jobs = [(deck, Path(folder) / f"seed_{seed}", {NAME: netlist}, corner.process, corner.temp, seed) for seed in seeds]
    return [spicerun.figure(log, "offset_mv") for log in spicerun.run_all(_run, jobs, workers)]


@dataclass(frozen=True)
class OffsetStatistics:
    samples: int
    mean_mv: float
    sigma_mv: float
    worst_mv: float

    @property
    def low_mv(self) -> float:
        return self.mean_mv - 3 * self.sigma_mv

    @property
    def high_mv(self) -> float:
        return self.mean_mv + 3 * self.sigma_mv

    @property
    def required_split_mv(self) -> float:
        return abs(self.mean_mv) + 3 * self.sigma_mv + periphery.SENSE_MARGIN_MV


def statistics(values: list[float]) -> OffsetStatistics:
    if len(values) < 2:
        raise ValueError("an offset sigma needs two samples at least")
    data = np.asarray(values, dtype=float)
    return OffsetStatistics(len(data), float(data.mean()), float(data.std(ddof=1)), float(data[np.argmax(np.abs(data))]))


def column_run(deck_path: Path, folder: Path, netlists: dict, corner: tables.Corner, split_mv: float,
               rounds: int = 3) -> tuple[str, float]:
    """A resolve bench with the SAE trigger moved until the split at SAE's 50 % crossing is split_mv.

    A log without split_mv, or a split still off by more than SPLIT_TOLERANCE_MV after the rounds,
    raises ValueError: a read at another split would not hold the target.
    """
    deck = deck_path.read_text()
    trigger = split_mv
    for attempt in range(rounds):
        log = spicerun.run_deck(with_split(deck, trigger), Path(folder) / f"round_{attempt}", netlists,
                                corner.process, corner.temp)
        reached = spicerun.figure(log, "split_mv")
        if abs(reached - split_mv) <= SPLIT_TOLERANCE_MV:
            return log, reached
        trigger = max(1.0, trigger - (reached - split_mv))
    raise ValueError(f"{folder}: the split at SAE is {reached:.1f} mV after {rounds} rounds, not {split_mv:.1f} mV")


def hold_run(folder: Path, netlists: dict, corner: tables.Corner, split_mv: float) -> str:
    """The hold bench with SAE triggered at split_mv; it measures Q, not the split."""
    return spicerun.run_deck(with_split(HOLD_DECK.read_text(), split_mv), folder, netlists, corner.process, corner.temp)


def standby_estimate_na(sizes: dict[str, float], corner: str = "tt") -> float:
    """Standby current from the device tables, the larger of the Q = 1 and Q = 0 states: the off
    devices at full VDS, the tail at its floating node, and the gate current of the NMOS whose
    gates sit at VDD. Two off devices in series are left out."""
    s = checked(sizes)
    t = tables.tables()
    widest_p = tables.WIDTHS_UM["pmos"][-1]

    def pmos_off(w, l):
        # pmos widths past the table scale from its widest row
        return float(t["pmos"].sized(corner, min(w, widest_p), l).channel(0, VDD)) * max(1.0, w / widest_p)

    logic_p = pmos_off(s["logic_w"], s["logic_l"])
    restore_p = pmos_off(s["restore_w"], s["logic_l"])
    restore_n = t["nmos"].sized(corner, s["restore_w"], s["logic_l"])
    pair = t["nmos"].sized(corner, s["pair_w"], s["pair_l"])
    tail = t["nmos"].sized(corner, s["tail_w"], s["tail_l"])
    node = np.linspace(0, VDD, 1201)
    balance = 2 * tail.channel(0, node) - 2 * pair.channel(VDD - node, VDD - node, node)
    tail_node_v = node[np.argmax(balance >= 0)]

    # buffer pmos and tail in both states, then the output stage's own off devices
    common = 2 * logic_p + 2 * float(tail.channel(0, tail_node_v)) + 4 * float(restore_n.gate_current(VDD, 0))
    one = common + float(restore_n.channel(0, VDD)) + restore_p
    zero = common + float(restore_n.channel(0, VDD)) + int(s["set_fingers"]) * logic_p
    return max(one, zero) * 1e9


def characterise(folder: Path, jobs: int) -> tuple[list[periphery.Figure], list[str]]:
    folder = Path(folder)
    paths = periphery.extract([NAME, "sram6t_cell"])
    netlists = {NAME: paths[NAME], "sram6t_cell": paths["sram6t_cell"]}
    corners = tables.specification_corners()
    typical = next(c for c in corners if c.process == "tt")
    figures, notes = [], []

    def figure(name, corner, value, unit, limit=None, sense=""):
        figures.append(periphery.Figure(NAME, name, corner, value, unit, limit, sense))

    # offset
    offsets = {}
    for corner in corners:
        count = OFFSET_SAMPLES if corner is typical else CORNER_OFFSET_SAMPLES
        seeds = range(FIRST_SEED, FIRST_SEED + count)
        offsets[corner.name] = statistics(offset_samples(folder / "offset" / corner.name, paths[NAME], corner, seeds,
                                                         min(jobs, 3)))
    for corner in corners:
        o = offsets[corner.name]
        figure("offset_mean_mv", corner.name, o.mean_mv, "mV")
        figure("offset_sigma_mv", corner.name, o.sigma_mv, "mV")
        figure("offset_mean_minus_3sigma_mv", corner.name, o.low_mv, "mV")
        figure("offset_mean_plus_3sigma_mv", corner.name, o.high_mv, "mV")
        figure("offset_worst_mv", corner.name, o.worst_mv, "mV")
        figure("required_split_mv", corner.name, o.required_split_mv, "mV")
    s = periphery.read_sizes("sense_amp")
    estimate = pair_sigma_mv(s["pair_w"], s["pair_l"])
    tt = offsets[typical.name]
    notes.append(f"The offset is the BL minus BLB split about VDD at which the latch decides the other way, found by "
                 f"16 bisection steps between -150 and 150 mV in one ngspice run for each seed, with ideal bit line "
                 f"sources behind the isolation devices. {tt.samples} seeds ({FIRST_SEED} to {FIRST_SEED + tt.samples - 1}) "
                 f"were run at {typical.name} and {CORNER_OFFSET_SAMPLES} at each other corner.")
    notes.append(f"The Pelgrom estimate of the pair alone, sqrt(2) x {tables.mismatch().a_vt['nmos'] * 1e3:.2f} mV um "
                 f"/ sqrt(W L), is {estimate:.1f} mV; the measured sigma at {typical.name} is {tt.sigma_mv:.1f} mV "
                 f"({tt.sigma_mv / estimate:.2f} of it).")

    # resolution and hold on a column of 16 bitcells
    resolve_jobs = []
    for corner in corners:
        split = offsets[corner.name].required_split_mv
        log, reached = column_run(RESOLVE_DECK, folder / "resolve" / corner.name, netlists, corner, split)
        if spicerun.figure(log, "read_ok") != 1:
            raise periphery.PeripheryError(f"{NAME}: the read at {corner.name} gave the wrong Q or a cell lost its state")
        figure("resolve_ns", corner.name, spicerun.figure(log, "resolve_ns"), "ns", periphery.SENSE_RESOLVE_NS, "max")
        resolve_jobs.append((corner.name, split, reached, spicerun.figure(log, "resolve_1_ns"), spicerun.figure(log, "resolve_0_ns")))
        log = hold_run(folder / "hold" / corner.name, netlists, corner, split)
        figure("hold_ok", corner.name, spicerun.figure(log, "hold_ok"), "", 1, "min")
        figure("hold_droop_mv", corner.name, spicerun.figure(log, "droop_mv"), "mV")
    notes.append("The resolution time runs from SAE's 50 % crossing to Q's, reading a 1 and then a 0 from a column of "
                 "16 extracted bitcells (even rows store 1), with SAE triggered once the split reaches the corner's "
                 "required split and rising through a 15 ps RC. resolve_ns is the slower of the two reads. A 1 "
                 "passes the SBN buffer, the SETN gate and the set PMOS, and a 0 the SN buffer and the pull-down stack.")
    notes.append("Split at SAE and the two reads: " + "; ".join(
        f"{name} {reached:.1f} mV for {split:.1f} mV, 1 in {one:.3f} ns, 0 in {zero:.3f} ns"
        for name, split, reached, one, zero in resolve_jobs) + ".")
    notes.append("Q held: after each read the bit line on Q's side is pulled to 0 V for 0.4 ns with SAE low and then "
                 "precharged; hold_ok is 1 when Q stays within 10 % of its rail throughout, and hold_droop_mv is the "
                 "largest excursion.")

    # standby
    log = spicerun.run_deck(STANDBY_DECK, folder / "standby", {NAME: paths[NAME]}, typical.process, typical.temp)
    if spicerun.figure(log, "state_gap_v") < 0.9 * VDD:
        raise periphery.PeripheryError(f"{NAME}: the output latch lost its state in the standby run")
    standby = spicerun.figure(log, "standby_na")
    figure("standby_na", typical.name, standby, "nA")
    notes.append(f"Standby is SAE low with both bit lines at VDD, the larger of the Q = 1 and Q = 0 operating points; "
                 f"the table estimate (off devices, floating tail, NMOS gate current) is "
                 f"{standby_estimate_na(s):.3f} nA against {standby:.3f} nA simulated.")
    return figures, notes
