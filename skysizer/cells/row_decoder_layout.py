"""Layout of the row decoder.

The gates are drawn in rows of the array's pitch, mirrored
in pairs like the bitcells, with the NMOS at the even edges and the PMOS
sharing a VDD diffusion and an N-well band about the odd edges. The row slices
fill one column beside the array. The address inverters and predecoders take
ten more rows of the same column below the array, and their Metal3 lines run
up over the gates.
"""

from __future__ import annotations

from dataclasses import dataclass

from .. import rules as r
from . import draw
from ..sizing.cell_sizes import Sizes
from .floorplan import ROWS, RowFrame, frames
from .layout import Geometry, nm
from .row_decoder import BELOW, LENGTH_UM, NAME, Gate, _checked, gates


# layout, in nm; row coordinates are those of an even row, from its bottom edge

NMOS_BOTTOM = 105                           # half of Act.b from the even edge
COLUMN_GAP = 700                            # a strip pad's Metal1 keeps M1.b from the column before
T0_GAP = 60                                 # a pad on the lowest track keeps Gat.b from the gate end before it
STRIP = (310, 170)                          # strip from left - 310 to left - 170, joining the gate ends
PAD_OFFSET = 245                            # poly contact centre left of the column
PAD_METAL = (345, 130)                      # pad Metal1 from centre - 345 to centre + 130, for M1.d
PAD_VIA = 200                               # pad's Via1 left of the contact, clear of it
VERTICAL = 210                              # Metal1 verticals carry Via1 with V1.c on both sides
ROW_JOIN = r.CONT // 2 + r.M1_ENDCAP        # half height of a contact row's Metal1
# t0 is the word line track of the bitcell; t1 and t2 are the decoder's own
INNER_TRACKS = {"t1": 1165, "t2": 1575}
# the driver's pad has no via and sits midway between the stage output's row joins
DRIVER_PAD = 1315
VSS_RAIL = 755
VSS_PAD_WIDE = 170                          # M1.d at the pad's 335 nm height
WELL_REACH = 970                            # N-well band half height about the odd edge
OUT_OFFSET = 250                            # output vertical right of the driver
# the well tap stands on end, so that the column is 110 nm narrower than with a flat one
WELL_TAP = (draw.STACK_WIDTH_MIN, 410)      # Act.d at a 300 nm wide tap
SUB_TAP_WIDTH = 640                         # pSD.k for the tap's implant
TAP_GAP = 700                               # sub tap centre right of the section's last vertical
WELL_TAP_GAP = 480                          # pSD.d from the row's pSD to the well tap
BUS_PITCH = 410                             # M3 width and space
# Metal3 tracks from the left; the lines of A0 and A1 end where those of A2 and A3 begin.
# WLEN lies left of the predecoded lines, so that in a predecoder H row its Metal2 and
# that of the output share t0 without meeting.
BUS_TRACKS = (("A0", "A2"), ("A1", "A3"), ("A0B", "A2B"), ("A1B", "A3B"), ("WLEN",), ("VSS",), ("VDD",),
              ("PL0",), ("PL1",), ("PL2",), ("PL3",), ("PH0",), ("PH1",), ("PH2",), ("PH3",))


@dataclass
class Column:
    left: int
    p_width: int
    n_width: int
    net: str
    track: str

    @property
    def width(self) -> int:
        return max(self.p_width, self.n_width)

    @property
    def right(self) -> int:
        return self.left + self.width

    @property
    def pad_x(self) -> int:
        return self.left - PAD_OFFSET


@dataclass
class RowPlan:
    gate: Gate
    columns: list[Column]
    driver: Column | None
    stage_x: int             # stage output vertical
    out_x: int               # output vertical (the stage's own without a driver)

    @property
    def right(self) -> int:
        return self.out_x + VERTICAL // 2


def _um(value: float) -> int:
    return nm(value)


def plan_row(gate: Gate, left: int, s: dict) -> RowPlan:
    p_w, n_w = (_um(s[key]) for key in gate.stage_sizes)
    columns = []
    x = left
    for net, track in zip(gate.inputs, gate.tracks):
        if columns and track == "t0":
            x += T0_GAP
        column = Column(x, p_w, n_w, net, track)
        columns.append(column)
        x = column.right + COLUMN_GAP
    driver = None
    if gate.driver_out:
        dp, dn = (_um(s[key]) for key in gate.driver_sizes)
        driver = Column(x, dp, dn, gate.stage_out, "driver")
        return RowPlan(gate, columns, driver, driver.pad_x, driver.right + OUT_OFFSET)
    stage_x = columns[-1].right + COLUMN_GAP - PAD_OFFSET
    return RowPlan(gate, columns, None, stage_x, stage_x)


class Mirror:
    """Adds row-coordinate boxes to the cell, mirrored about the row's upper edge for an odd row."""

    def __init__(self, g: Geometry, row: int, pitch: int):
        self.g, self.row, self.pitch = g, row, pitch

    def y(self, value: int) -> int:
        if self.row % 2 == 0:
            return self.row * self.pitch + value
        return (self.row + 1) * self.pitch - value

    def add(self, layer, x0, y0, x1, y1, net=""):
        a, b = self.y(y0), self.y(y1)
        self.g.add(layer, x0, min(a, b), x1, max(a, b), net)


def _local(pitch: int) -> Geometry:
    return Geometry("row", (0, 0, 1, pitch))


def _via1_pad(m: Mirror, x: int, y: int, net: str) -> None:
    """Via1 onto a Metal2 track or rail that is drawn on its own, with a Metal1 pad."""
    half = r.VIA1 // 2
    m.add("Via1", x - half, y - half, x + half, y + half, net)
    m.add("Metal1", x - half - r.M1_VIA1_ENDCAP, y - half - r.M1_VIA1_ENCLOSURE,
          x + half + r.M1_VIA1_ENDCAP, y + half + r.M1_VIA1_ENCLOSURE, net)


def _via2(m: Mirror, x: int, y: int, net: str) -> None:
    half = draw.VIA2 // 2
    m.add("Via2", x - half, y - half, x + half, y + half, net)


def _track(m: Mirror, x0: int, x1: int, y: int, net: str) -> None:
    """Metal2 track from a pad's via at x0 to a line's via at x1, each end past its via by Mn.c1.

    A short track grows past the line for M2.d.
    """
    reach = r.VIA1 // 2 + draw.MN_VIA_ENDCAP
    least = -(-draw.M2_AREA // r.M2_WIDTH)
    least += -least % 5
    start = x0 - reach if x1 >= x0 else x0 + reach
    end = x1 + reach if x1 >= x0 else x1 - reach
    if abs(end - start) < least:
        end = start + least if x1 >= x0 else start - least
    m.add("Metal2", min(start, end), y - r.M2_WIDTH // 2, max(start, end), y + r.M2_WIDTH // 2, net)


def tracks(row: RowFrame) -> dict[str, int]:
    return {"t0": row.wl_offset} | INNER_TRACKS


def draw_row(g: Geometry, plan: RowPlan, row: RowFrame, bus_x: dict[str, int]) -> None:
    gate = plan.gate
    pitch = row.pitch
    track_y = tracks(row)
    m = Mirror(g, gate.row, pitch)
    local = _local(pitch)
    p_bottom = pitch - (2 * r.CONT + 2 * r.CONT_ACTIV_ENCLOSURE + 2 * r.CONT_GATE_SPACE + nm(LENGTH_UM)) + r.CONT_ACTIV_ENCLOSURE + r.CONT // 2
    chain = gate.chain()
    length = nm(LENGTH_UM)
    n_stacks, p_stacks = [], []

    # nmos chain: col i has its VSS-side node on top when i is even
    low_nodes, high_nodes = [], []
    for index, column in enumerate(plan.columns):
        source, drain = chain[index], chain[index + 1]
        top, bottom = (source, drain) if index % 2 == 0 else (drain, source)
        low_nodes.append(bottom)
        high_nodes.append(top)
        n_stacks.append(draw.stack(local, "n", column.left + column.n_width // 2, NMOS_BOTTOM, column.n_width,
                                   [bottom, draw.Gate(column.net, length, "none"), top]))
        p_stacks.append(draw.stack(local, "p", column.left + column.p_width // 2, p_bottom, column.p_width,
                                   [gate.stage_out, draw.Gate(column.net, length, "none"), "VDD"]))
    if plan.driver:
        d = plan.driver
        n_stacks.append(draw.stack(local, "n", d.left + d.n_width // 2, NMOS_BOTTOM, d.n_width,
                                   [gate.driver_out, draw.Gate(d.net, length, "none"), "VSS"]))
        p_stacks.append(draw.stack(local, "p", d.left + d.p_width // 2, p_bottom, d.p_width,
                                   [gate.driver_out, draw.Gate(d.net, length, "none"), "VDD"]))
        low_nodes.append(gate.driver_out)
        high_nodes.append("VSS")
    draw.p_implant(local, p_stacks)

    n_low, n_high = n_stacks[0].nodes[0][1], n_stacks[0].nodes[-1][1]
    p_low = p_stacks[0].nodes[0][1]
    gate_low = n_stacks[0].gates[0][1]
    gate_high = p_stacks[0].gates[0][2]

    # gate strips and their pads
    everything = plan.columns + ([plan.driver] if plan.driver else [])
    for column in everything:
        y = track_y.get(column.track, DRIVER_PAD)
        low = min(gate_low, y - draw.POLY_PAD // 2)
        local.add("GatPoly", column.left - STRIP[0], low, column.left - STRIP[1], gate_high, column.net)
        cx = column.pad_x
        local.add("GatPoly", cx - draw.POLY_PAD // 2, y - draw.POLY_PAD // 2, cx + draw.POLY_PAD // 2,
                  y + draw.POLY_PAD // 2, column.net)
        # a pad below the nmos gate is filled up to it beside the strip, so no notch is left between them
        if y + draw.POLY_PAD // 2 < gate_low:
            local.add("GatPoly", column.left - STRIP[0], y, cx + draw.POLY_PAD // 2, gate_low + length, column.net)
        local.add("Cont", cx - r.CONT // 2, y - r.CONT // 2, cx + r.CONT // 2, y + r.CONT // 2, column.net)
        local.add("Metal1", cx - PAD_METAL[0], y - r.VIA1 // 2 - r.M1_VIA1_ENCLOSURE, cx + PAD_METAL[1],
                  y + r.VIA1 // 2 + r.M1_VIA1_ENCLOSURE, column.net)

    for shape in local.shapes:
        m.add(shape.layer, *shape.box, shape.net)

    # contact row joins
    def join(y: int, x0: int, x1: int, net: str):
        m.add("Metal1", x0, y - ROW_JOIN, x1, y + ROW_JOIN, net)

    def metal_span(stack_: draw.Stack):
        count = draw.contact_count(stack_.width)
        span = count * r.CONT + (count - 1) * draw.CONTACT_SPACE
        return stack_.x - span // 2, stack_.x - span // 2 + span

    stage = len(plan.columns)
    for index in range(stage - 1):
        left_span, right_span = metal_span(n_stacks[index]), metal_span(n_stacks[index + 1])
        y = n_low if index % 2 == 0 else n_high
        join(y, left_span[0], right_span[1], chain[index + 1])
    last = stage - 1
    stage_y = n_high if last % 2 == 1 else n_low
    half = VERTICAL // 2
    join(stage_y, metal_span(n_stacks[last])[0], plan.stage_x + half, gate.stage_out)
    join(p_low, metal_span(p_stacks[0])[0], plan.stage_x + half, gate.stage_out)
    m.add("Metal1", plan.stage_x - half, min(stage_y, p_low) - ROW_JOIN, plan.stage_x + half, p_low + ROW_JOIN,
          gate.stage_out)
    if plan.driver:
        join(n_low, metal_span(n_stacks[-1])[0], plan.out_x + half, gate.driver_out)
        join(p_low, metal_span(p_stacks[-1])[0], plan.out_x + half, gate.driver_out)
        out_low = track_y["t0"] - r.VIA1 // 2 - r.M1_VIA1_ENDCAP
        m.add("Metal1", plan.out_x - half, out_low, plan.out_x + half, p_low + ROW_JOIN, gate.driver_out)

    # supplies
    driver_stack = n_stacks[-1] if plan.driver else None
    for stack_, node in zip(n_stacks, high_nodes):
        if node == "VSS":
            # the pad grows to one side only for M1.d: the driver's away from the stage output on
            # its left, a stage column's away from the next column's input pad on its right
            half = r.VIA1 // 2
            m.add("Via1", stack_.x - half, VSS_RAIL - half, stack_.x + half, VSS_RAIL + half, "VSS")
            near, far = half + r.M1_VIA1_ENCLOSURE, VSS_PAD_WIDE
            x0, x1 = (stack_.x - near, stack_.x + far) if stack_ is driver_stack else (stack_.x - far, stack_.x + near)
            m.add("Metal1", x0, n_low + ROW_JOIN + r.M1_SPACE, x1,
                  max(n_high + ROW_JOIN, VSS_RAIL + half + r.M1_VIA1_ENDCAP), "VSS")
    for stack_ in p_stacks:
        _via1_pad(m, stack_.x, pitch, "VDD")

    # inputs from the buses
    for column in plan.columns:
        y = track_y[column.track]
        via_x = column.pad_x - PAD_VIA
        _via1_pad(m, via_x, y, column.net)
        _track(m, bus_x[column.net], via_x, y, column.net)
        _via2(m, bus_x[column.net], y, column.net)

    # output
    if gate.section == "slice":
        y = track_y["t0"]
        _via1_pad(m, plan.out_x, y, gate.output)
        m.add("Metal2", plan.out_x - r.VIA1 // 2 - draw.MN_VIA_ENDCAP, y - r.M2_WIDTH // 2, 0, y + r.M2_WIDTH // 2,
              gate.output)
    elif plan.driver:
        y = track_y["t0"]
        _via1_pad(m, plan.out_x, y, gate.output)
        _track(m, plan.out_x, bus_x[gate.output], y, gate.output)
        _via2(m, bus_x[gate.output], y, gate.output)
    else:
        # the stage output's vertical is the via's Metal1
        y = track_y[gate.out_track]
        m.add("Via1", plan.out_x - r.VIA1 // 2, y - r.VIA1 // 2, plan.out_x + r.VIA1 // 2, y + r.VIA1 // 2, gate.output)
        _track(m, plan.out_x, bus_x[gate.output], y, gate.output)
        _via2(m, bus_x[gate.output], y, gate.output)


@dataclass(frozen=True)
class Layout:
    """x of the column, taps and Metal3 lines, and the y span of each line, from the sizes and the row frame."""

    bus_x: dict[str, int]
    bus_span: dict[str, tuple[int, int]]
    gate_x: int
    tap_x: int
    well_tap: int
    well_left: int
    well_right: int
    west: int
    bottom: int
    top: int
    driver_right: int


def _spans(pitch: int, top: int) -> dict[str, tuple[int, int]]:
    """Rows that each line serves, from the lowest row's bottom edge to the highest row's top edge."""
    rows: dict[str, list[int]] = {}
    for gate in gates():
        for net in gate.inputs:
            rows.setdefault(net, []).append(gate.row)
        if gate.section == "below":
            rows.setdefault(gate.output, []).append(gate.row)
    bottom = -len(BELOW) * pitch
    spans = {net: (min(found) * pitch, (max(found) + 1) * pitch) for net, found in rows.items()}
    for net in ("VDD", "VSS"):
        spans[net] = (bottom, top)
    for line in [f"PL{index}" for index in range(4)] + [f"PH{index}" for index in range(4)]:
        spans[line] = (spans[line][0], top)

    # lines that share a track part by M3 space at the row edge where they meet
    for track in BUS_TRACKS:
        for lower, upper in zip(track, track[1:]):
            if spans[lower][1] > spans[upper][0]:
                raise ValueError(f"{NAME}: {lower} and {upper} overlap on one Metal3 track")
            spans[lower] = (spans[lower][0], spans[lower][1] - draw.M3_SPACE // 2)
            spans[upper] = (spans[upper][0] + draw.M3_SPACE // 2, spans[upper][1])
    return spans


def arrange(s: dict, bitcell: Sizes | None = None) -> Layout:
    _, row = frames(bitcell)
    pitch = row.pitch
    top = ROWS * pitch
    slice_gate = [gate for gate in gates() if gate.section == "slice"][0]
    probe = plan_row(slice_gate, 0, s)
    well_right = -row.nwell_from_edge
    gate_x = well_right - r.NWELL_PMOS_ENCLOSURE - probe.driver.right

    tap_x = gate_x + probe.right + TAP_GAP
    if tap_x + SUB_TAP_WIDTH // 2 + r.PSD_TIE_ENCLOSURE > -row.edge_band:
        raise ValueError(f"{NAME}: the substrate tap reaches into the array's edge band")
    for gate in gates():
        if plan_row(gate, gate_x, s).right > gate_x + probe.right:
            raise ValueError(f"{NAME}: {gate.prefix} is wider than a row slice")
    driver_right = gate_x + probe.driver.right
    for gate in gates():
        if gate.align == "right":
            beside = [other for other in gates() if other.row == gate.row and other.prefix != gate.prefix]
            if len(beside) != 1 or beside[0].align != "left":
                raise ValueError(f"{NAME}: {gate.prefix} has no gate to share its row with")
            gap = (_left_of(gate, gate_x, driver_right, s) - PAD_OFFSET - PAD_METAL[0]
                   - plan_row(beside[0], gate_x, s).right)
            if gap < r.M1_SPACE:
                raise ValueError(f"{NAME}: {gate.prefix} leaves {gap} nm of Metal1 space to {beside[0].prefix}")
    well_tap = gate_x - WELL_TAP_GAP - WELL_TAP[0]
    well_left = well_tap - r.NWELL_TIE_ENCLOSURE
    west = well_left
    # the first track keeps the Metal2 end past its Via2 inside the cell
    first = west + r.VIA1 // 2 + draw.MN_VIA_ENDCAP
    bus_x = {net: first + index * BUS_PITCH for index, track in enumerate(BUS_TRACKS) for net in track}
    if max(bus_x.values()) + draw.M3_WIDTH // 2 > -row.edge_band:
        raise ValueError(f"{NAME}: the Metal3 lines reach into the array's edge band")
    return Layout(bus_x, _spans(pitch, top), gate_x, tap_x, well_tap, well_left, well_right, west,
                  -len(BELOW) * pitch, top, driver_right)


def _left_of(gate: Gate, gate_x: int, driver_right: int, s: dict) -> int:
    if gate.align == "left":
        return gate_x
    return driver_right - plan_row(gate, 0, s).columns[-1].right


def _close_implant_gaps(g: Geometry) -> None:
    """Bridge pSD of the two rows about an odd edge where they end closer than pSD.b along x.

    A wide predecode inverter ends its row's pSD beside the pSD of a right-aligned address
    inverter in the next row. The bridge lies in the PMOS band about the edge, on field only.
    """
    implants = [shape.box for shape in g.shapes if shape.layer == "pSD"]
    for left in implants:
        for right in implants:
            low, high = max(left[1], right[1]), min(left[3], right[3])
            if high > low and 0 < right[0] - left[2] < r.PSD_SPACE:
                g.add("pSD", left[2], low, right[0], high)


def geometry(sizes: dict, bitcell: Sizes | None = None) -> Geometry:
    s = _checked(sizes)
    _, row = frames(bitcell)
    pitch = row.pitch
    a = arrange(s, bitcell)
    g = Geometry(NAME, (a.west, a.bottom, 0, a.top))
    rows = range(-len(BELOW), ROWS)

    for gate in gates():
        draw_row(g, plan_row(gate, _left_of(gate, a.gate_x, a.driver_right, s), s), row, a.bus_x)
    _close_implant_gaps(g)

    # supply rails
    rail_left = a.west
    rail_right = a.tap_x + r.VIA1 // 2 + draw.MN_VIA_ENDCAP
    for index in rows:
        m = Mirror(g, index, pitch)
        m.add("Metal2", rail_left, VSS_RAIL - r.M2_WIDTH // 2, rail_right, VSS_RAIL + r.M2_WIDTH // 2, "VSS")
        _via2(m, a.bus_x["VSS"], VSS_RAIL, "VSS")
    odd_edges = [index * pitch for index in rows if index % 2]
    for edge in odd_edges:
        g.add("Metal2", rail_left, edge - r.M2_WIDTH // 2, rail_right, edge + r.M2_WIDTH // 2, "VDD")
        x = a.bus_x["VDD"]
        g.add("Via2", x - draw.VIA2 // 2, edge - draw.VIA2 // 2, x + draw.VIA2 // 2, edge + draw.VIA2 // 2, "VDD")

    # wells and ties
    for edge in odd_edges:
        g.add("Metal1", a.well_tap, edge - ROW_JOIN, a.driver_right, edge + ROW_JOIN, "VDD")
        draw.tap(g, "well", a.well_tap, edge - WELL_TAP[1] // 2, a.well_tap + WELL_TAP[0], edge + WELL_TAP[1] // 2,
                 "VDD")
        g.add("NWell", a.well_left, edge - WELL_REACH, a.well_right, edge + WELL_REACH, "VDD")
    inner_even = [index * pitch for index in rows if index % 2 == 0 and index > rows[0]]
    for edge in inner_even:
        x = a.tap_x
        draw.tap(g, "sub", x - SUB_TAP_WIDTH // 2, edge - draw.STACK_WIDTH_MIN // 2, x + SUB_TAP_WIDTH // 2,
                 edge + draw.STACK_WIDTH_MIN // 2, "VSS")
        reach = VSS_RAIL + r.VIA1 // 2 + r.M1_VIA1_ENDCAP
        g.add("Metal1", x - VERTICAL // 2, edge - reach, x + VERTICAL // 2, edge + reach, "VSS")
        for y in (edge - VSS_RAIL, edge + VSS_RAIL):
            g.add("Via1", x - r.VIA1 // 2, y - r.VIA1 // 2, x + r.VIA1 // 2, y + r.VIA1 // 2, "VSS")

    # metal3 lines
    for net, x in a.bus_x.items():
        y0, y1 = a.bus_span[net]
        g.add("Metal3", x - draw.M3_WIDTH // 2, y0, x + draw.M3_WIDTH // 2, y1, net)

    # pins
    for net in ("A0", "A1", "A2", "A3", "WLEN"):
        y0, y1 = a.bus_span[net]
        g.labels.append(("Metal3", net, a.bus_x[net], (y0 + y1) // 2))
    for index in range(ROWS):
        g.labels.append(("Metal2", f"WL{index}", -r.M2_WIDTH, row.wl_center(index)))
    g.labels.append(("Metal2", "VDD", rail_left + r.M2_WIDTH, pitch))
    g.labels.append(("Metal2", "VSS", rail_left + r.M2_WIDTH, VSS_RAIL))
    g.add("prBoundary", a.west, a.bottom, 0, a.top)
    return g
