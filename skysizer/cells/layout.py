"""Bitcell and array layouts on the SG13G2 layers, drawn with klayout.db.

The cell lies with its diffusions along x: the NMOS strip (BL, PGL, Q, PDL,
VSS, PDR, QB, PGR, BLB) at the bottom and the PMOS strip (Q, PUL, VDD_CELL,
PUR, QB) above it, the gates running up through both.  The cross-coupling
sits in the gap between the strips.  The bottom edge carries the substrate
tie and the top edge the N-well tie, each shared with the row mirrored about
that edge.  Bit lines run up on Metal1, word line and supplies across on Metal2.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as r
from ..model import Cell
from ..sizing.cell_sizes import Sizes

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "prBoundary": (189, 4),
}


def nm(value_um: float) -> int:
    return int(round(value_um * 1000))


def up5(value_nm: float) -> int:
    return int(-(-value_nm // 5) * 5)


@dataclass
class Shape:
    layer: str
    box: tuple[int, int, int, int]
    net: str = ""


@dataclass
class Geometry:
    name: str
    boundary: tuple[int, int, int, int]
    shapes: list[Shape] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=""):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        self.shapes.append(Shape(layer, (x0, y0, x1, y1), net))

    def bbox(self) -> tuple[int, int, int, int]:
        boxes = [shape.box for shape in self.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclass(frozen=True)
class Plan:
    """Every coordinate that the drawing needs, in nm, from the sizes and the rules."""

    pd_w: int
    pg_w: int
    pu_w: int
    length: int
    bl_contact: int
    pg_gate: int
    q_contact: int
    pd_gate: int
    center: int
    pu_q_contact: int
    pg_poly_contact: int
    nmos_bottom: int
    pmos_bottom: int
    top: int
    cross_a: int
    cross_b: int
    cross_a_low: int
    cross_b_low: int
    pg_contact_low: int
    vss_rail_low: int
    left: int
    right: int
    strap_shift: int = 0

    def mirror(self, x: int) -> int:
        return 2 * self.center - x


def sizes_of(cell: Cell) -> Sizes:
    """The six widths and lengths as the cell's devices hold them; both halves must match."""
    devices = {device.name: device for device in cell.devices}
    try:
        halves = [(devices[f"{kind}L"], devices[f"{kind}R"]) for kind in ("PD", "PG", "PU")]
    except KeyError as missing:
        raise ValueError(f"{cell.name} has no device {missing}") from None
    for left, right in halves:
        if (left.w_um, left.l_um) != (right.w_um, right.l_um):
            raise ValueError(f"{cell.name}: {left.name} and {right.name} differ, and the layout draws them alike")
    (pd, _), (pg, _), (pu, _) = halves
    return Sizes(pd.w_um, pd.l_um, pg.w_um, pg.l_um, pu.w_um, pu.l_um,
                 round(pd.w_um / pg.w_um, 4), round(pu.w_um / pg.w_um, 4))


def plan(sizes: Sizes) -> Plan:
    pd_w, pg_w, pu_w = nm(sizes.pd_w), nm(sizes.pg_w), nm(sizes.pu_w)
    length = nm(sizes.pd_l)
    if {nm(sizes.pg_l), nm(sizes.pu_l)} != {length}:
        raise ValueError("the layout draws one gate length for all six devices")

    cd = r.CONTACT_DIFFUSION
    bl_height = max(cd, pg_w)
    q_height = max(cd, pg_w, pd_w)
    vss_height = max(cd, pd_w)
    pmos_height = max(cd, pu_w)

    # nmos strip along x
    bl_contact = 0
    pg_gate = bl_contact + r.CONT + r.gate_to_contact(pg_w, bl_height)
    q_contact = pg_gate + length + r.gate_to_contact(pg_w, q_height)

    # the access gate's poly contact sits right of the gate, clear of the bit line
    bit_line_right = bl_contact + r.CONT
    pg_poly_contact = bit_line_right + r.M1_SPACE + r.M1_ENDCAP + (r.VIA1 - r.CONT) // 2
    pd_gate = q_contact + r.CONT + r.gate_to_contact(pd_w, q_height)
    pad_right = pg_poly_contact + r.CONT + r.CONT_POLY_ENCLOSURE
    pd_gate = max(pd_gate, pad_right + r.POLY_SPACE)
    q_contact = pd_gate - r.CONT - r.gate_to_contact(pd_w, q_height)

    # the supply contacts sit between the two inner gates of both strips
    inner = max(2 * r.gate_to_contact(pd_w, vss_height), 2 * r.gate_to_contact(pu_w, pmos_height)) + r.CONT
    center = pd_gate + length + inner // 2
    pu_q_contact = pd_gate - r.gate_to_contact(pu_w, pmos_height) - r.CONT

    # cross-coupling contacts: A joins the left gate to QB, B the right gate to Q
    right_gate = 2 * center - pd_gate - length
    cross_a = right_gate - r.POLY_SPACE - r.CONT_POLY_ENCLOSURE - r.CONT
    # A's Metal1 keeps M1.b from the Q strap, which stands furthest right when both inner
    # gates take the short contact space. The strap then moves out to the outer ends of its
    # contact pads, and the cell widens by twice what is still short.
    q_strap = max(q_contact, pu_q_contact) + r.CONT
    short = q_strap + r.M1_SPACE + r.M1_ENDCAP - cross_a
    strap_shift = r.M1_ENDCAP if short > 0 else 0
    short -= strap_shift
    if short > 0:
        center += up5(short / 2)
        right_gate = 2 * center - pd_gate - length
        cross_a = right_gate - r.POLY_SPACE - r.CONT_POLY_ENCLOSURE - r.CONT
    cross_b = 2 * center - cross_a - r.CONT
    if cross_a - r.CONT_POLY_ENCLOSURE > pd_gate + length:
        raise ValueError("the cross-coupling pad does not reach its gate")

    # rows, bottom up
    nmos_bottom = r.PSD_TIE_ENCLOSURE + r.CONT // 2 + r.CONT_ACTIV_ENCLOSURE + r.PSD_NGATE_SPACE
    pg_contact_low = r.POLY_SPACE // 2 + r.CONT_POLY_ENCLOSURE
    if pg_contact_low + r.CONT + r.POLY_CONT_ACTIV_SPACE > nmos_bottom:
        raise ValueError("no room for the access gate contact under the strip")
    vss_rail_low = pg_contact_low + r.CONT // 2 + r.M2_WIDTH // 2 + r.M2_SPACE
    vss_column_top = vss_rail_low + r.M2_WIDTH - r.M2_VIA1_ENCLOSURE + r.M1_VIA1_ENCLOSURE
    nmos_top_inner = nmos_bottom + max(vss_height, pd_w)
    cross_a_low = max(vss_column_top + r.M1_SPACE, nmos_top_inner + r.POLY_CONT_ACTIV_SPACE)
    cross_b_low = cross_a_low + r.CONT + 2 * r.CONT_POLY_ENCLOSURE + r.POLY_SPACE
    pmos_bottom = max(cross_b_low + r.CONT + r.POLY_CONT_ACTIV_SPACE,
                      cross_b_low + r.CONT + r.M1_SPACE - r.CONT_ACTIV_ENCLOSURE,
                      nmos_bottom + q_height + r.NWELL_NPLUS_SPACE + r.NWELL_PMOS_ENCLOSURE,
                      nmos_bottom + max(pg_w, pd_w) + r.PSD_NGATE_SPACE + r.PSD_PGATE_ENCLOSURE)
    psd_top = pmos_bottom + max(pmos_height + r.PSD_PMOS_ENCLOSURE, pu_w + r.PSD_PGATE_ENCLOSURE)
    top = psd_top + r.PSD_NPLUS_SPACE + cd // 2

    left = bl_contact - r.CONT_ACTIV_ENCLOSURE - r.ACTIV_SPACE // 2
    right = 2 * center - left
    return Plan(pd_w, pg_w, pu_w, length, bl_contact, pg_gate, q_contact, pd_gate, center,
                pu_q_contact, pg_poly_contact, nmos_bottom, pmos_bottom, top,
                cross_a, cross_b, cross_a_low, cross_b_low, pg_contact_low, vss_rail_low, left, right, strap_shift)


def _strip(geometry, p: Plan, contacts, gates, bottom):
    """Diffusion along x: contact regions and the gate sections between them."""
    regions = []
    for x, height, net in contacts:
        x0, x1 = x - r.CONT_ACTIV_ENCLOSURE, x + r.CONT + r.CONT_ACTIV_ENCLOSURE
        geometry.add("Activ", x0, bottom, x1, bottom + height, net)
        geometry.add("Cont", x, bottom + r.CONT_ACTIV_ENCLOSURE, x + r.CONT, bottom + r.CONT_ACTIV_ENCLOSURE + r.CONT, net)
        regions.append((x0, x1))
    for (_, left_edge), (right_edge, _), width in zip(regions, regions[1:], gates):
        geometry.add("Activ", left_edge, bottom, right_edge, bottom + width)


def bitcell_geometry(sizes: Sizes, name: str = "sram6t_cell") -> Geometry:
    p = plan(sizes)
    g = Geometry(name, (p.left, 0, p.right, p.top))
    mirror, cd, c = p.mirror, r.CONTACT_DIFFUSION, r.CONT
    length = p.length
    q_height = max(cd, p.pg_w, p.pd_w)

    # nmos strip
    n_contacts = [(p.bl_contact, max(cd, p.pg_w), "BL"), (p.q_contact, q_height, "Q"),
                  (p.center - c // 2, max(cd, p.pd_w), "VSS"),
                  (mirror(p.q_contact + c), q_height, "QB"), (mirror(p.bl_contact + c), max(cd, p.pg_w), "BLB")]
    _strip(g, p, n_contacts, [p.pg_w, p.pd_w, p.pd_w, p.pg_w], p.nmos_bottom)

    # pmos strip
    p_contacts = [(p.pu_q_contact, max(cd, p.pu_w), "Q"), (p.center - c // 2, max(cd, p.pu_w), "VDD_CELL"),
                  (mirror(p.pu_q_contact + c), max(cd, p.pu_w), "QB")]
    _strip(g, p, p_contacts, [p.pu_w, p.pu_w], p.pmos_bottom)
    p_left = p.pu_q_contact - r.CONT_ACTIV_ENCLOSURE
    p_right = mirror(p_left)
    pmos_height = max(cd, p.pu_w)
    right_gate = mirror(p.pd_gate + length)
    g.add("pSD", min(p_left - r.PSD_PMOS_ENCLOSURE, p.pd_gate - r.PSD_PGATE_ENCLOSURE),
          p.pmos_bottom - max(r.PSD_PMOS_ENCLOSURE, r.PSD_PGATE_ENCLOSURE),
          max(p_right + r.PSD_PMOS_ENCLOSURE, right_gate + length + r.PSD_PGATE_ENCLOSURE),
          p.pmos_bottom + max(pmos_height + r.PSD_PMOS_ENCLOSURE, p.pu_w + r.PSD_PGATE_ENCLOSURE))

    # substrate tie on the bottom edge
    tie_half = up5(max(cd, r.ACTIV_AREA / cd) / 2)
    g.add("Activ", p.center - tie_half, -cd // 2, p.center + tie_half, cd // 2, "VSS")
    g.add("Cont", p.center - c // 2, -c // 2, p.center + c // 2, c // 2, "VSS")
    psd_half_y = cd // 2 + r.PSD_TIE_ENCLOSURE
    psd_half_x = max(tie_half + r.PSD_TIE_ENCLOSURE, up5(r.PSD_AREA / (4 * psd_half_y)))
    g.add("pSD", p.center - psd_half_x, -psd_half_y, p.center + psd_half_x, psd_half_y, "VSS")

    # n-well and its tie on the top edge
    g.add("Activ", p.center - tie_half, p.top - cd // 2, p.center + tie_half, p.top + cd // 2, "VDD_CELL")
    g.add("Cont", p.center - c // 2, p.top - c // 2, p.center + c // 2, p.top + c // 2, "VDD_CELL")
    g.add("NWell", p.left, p.pmos_bottom - r.NWELL_PMOS_ENCLOSURE, p.right,
          p.top + cd // 2 + r.NWELL_TIE_ENCLOSURE, "VDD_CELL")

    # gates
    pad = c + 2 * r.CONT_POLY_ENCLOSURE
    pg_contact_low = p.pg_contact_low
    for gate_x, contact_x in ((p.pg_gate, p.pg_poly_contact), (mirror(p.pg_gate + length), mirror(p.pg_poly_contact + c))):
        pad_low = pg_contact_low - r.CONT_POLY_ENCLOSURE
        g.add("GatPoly", gate_x, pad_low, gate_x + length, p.nmos_bottom + p.pg_w + r.POLY_ENDCAP, "WL")
        g.add("GatPoly", contact_x - r.CONT_POLY_ENCLOSURE, pad_low, contact_x - r.CONT_POLY_ENCLOSURE + pad, pad_low + pad, "WL")
        g.add("Cont", contact_x, pg_contact_low, contact_x + c, pg_contact_low + c, "WL")
    gate_low = p.nmos_bottom - r.POLY_ENDCAP
    gate_high = p.pmos_bottom + p.pu_w + r.POLY_ENDCAP
    cross_a_low, cross_b_low = p.cross_a_low, p.cross_b_low
    for gate_x, contact_x, low, net in ((p.pd_gate, p.cross_a, cross_a_low, "QB"),
                                        (right_gate, p.cross_b, cross_b_low, "Q")):
        g.add("GatPoly", gate_x, gate_low, gate_x + length, gate_high, net)
        g.add("GatPoly", contact_x - r.CONT_POLY_ENCLOSURE, low - r.CONT_POLY_ENCLOSURE,
              contact_x - r.CONT_POLY_ENCLOSURE + pad, low - r.CONT_POLY_ENCLOSURE + pad, net)
        g.add("Cont", contact_x, low, contact_x + c, low + c, net)

    # bit lines
    for x, net in ((p.bl_contact, "BL"), (mirror(p.bl_contact + c), "BLB")):
        g.add("Metal1", x, 0, x + c, p.top, net)
        g.labels.append(("Metal1", net, x + c // 2, p.top // 2))

    # storage nodes
    n_low = p.nmos_bottom + r.CONT_ACTIV_ENCLOSURE
    p_low = p.pmos_bottom + r.CONT_ACTIV_ENCLOSURE
    for n_x, p_x, net, outward in ((p.q_contact, p.pu_q_contact, "Q", -1),
                                   (mirror(p.q_contact + c), mirror(p.pu_q_contact + c), "QB", 1)):
        g.add("Metal1", n_x - r.M1_ENDCAP, n_low, n_x + c + r.M1_ENDCAP, n_low + c, net)
        g.add("Metal1", p_x - r.M1_ENDCAP, p_low, p_x + c + r.M1_ENDCAP, p_low + c, net)
        shift = outward * p.strap_shift
        g.add("Metal1", min(n_x, p_x) + shift, n_low, max(n_x, p_x) + c + shift, p_low + c, net)
    g.add("Metal1", p.cross_a - r.M1_ENDCAP, cross_a_low, mirror(p.q_contact) + r.M1_ENDCAP, cross_a_low + c, "QB")
    g.add("Metal1", p.q_contact - r.M1_ENDCAP, cross_b_low, p.cross_b + c + r.M1_ENDCAP, cross_b_low + c, "Q")

    # supplies
    column = r.VIA1 + 2 * r.M1_VIA1_ENDCAP
    via_half = r.VIA1 // 2
    vss_rail_low = p.vss_rail_low
    vss_via_low = vss_rail_low + r.M2_VIA1_ENCLOSURE
    g.add("Metal1", p.center - column // 2, -c // 2, p.center + column // 2, vss_via_low + r.VIA1 + r.M1_VIA1_ENCLOSURE, "VSS")
    g.add("Via1", p.center - via_half, vss_via_low, p.center + via_half, vss_via_low + r.VIA1, "VSS")
    g.add("Metal2", p.left, vss_rail_low, p.right, vss_rail_low + r.M2_WIDTH, "VSS")
    g.labels.append(("Metal2", "VSS", p.left + r.M2_WIDTH, vss_rail_low + r.M2_WIDTH // 2))

    g.add("Metal1", p.center - column // 2, p_low, p.center + column // 2, p.top + via_half + r.M1_VIA1_ENCLOSURE, "VDD_CELL")
    g.add("Via1", p.center - via_half, p.top - via_half, p.center + via_half, p.top + via_half, "VDD_CELL")
    g.add("Metal2", p.left, p.top - r.M2_WIDTH // 2, p.right, p.top + r.M2_WIDTH // 2, "VDD_CELL")
    g.labels.append(("Metal2", "VDD_CELL", p.left + r.M2_WIDTH, p.top))

    # word line
    wl_center = pg_contact_low + c // 2
    g.add("Metal2", p.left, wl_center - r.M2_WIDTH // 2, p.right, wl_center + r.M2_WIDTH // 2, "WL")
    g.labels.append(("Metal2", "WL", p.left + r.M2_WIDTH, wl_center))
    pad_width = max(column, up5(r.M1_AREA / (r.VIA1 + 2 * r.M1_VIA1_ENCLOSURE)))
    for contact_x, toward in ((p.pg_poly_contact, 1), (mirror(p.pg_poly_contact + c), -1)):
        via_x = contact_x + c // 2 - via_half
        g.add("Via1", via_x, wl_center - via_half, via_x + r.VIA1, wl_center + via_half, "WL")
        outer = via_x - r.M1_VIA1_ENDCAP if toward > 0 else via_x + r.VIA1 + r.M1_VIA1_ENDCAP
        inner = outer + toward * pad_width
        g.add("Metal1", min(outer, inner), wl_center - via_half - r.M1_VIA1_ENCLOSURE,
              max(outer, inner), wl_center + via_half + r.M1_VIA1_ENCLOSURE, "WL")

    g.add("prBoundary", p.left, 0, p.right, p.top)
    return g


def area_um2(sizes: Sizes) -> float:
    """Bounding box of every drawn shape, ties and wells included, from the plan alone."""
    p = plan(sizes)
    low = -(r.CONTACT_DIFFUSION // 2 + r.PSD_TIE_ENCLOSURE)
    high = p.top + r.CONTACT_DIFFUSION // 2 + r.NWELL_TIE_ENCLOSURE
    return (p.right - p.left) * (high - low) / 1e6


def to_cell(layout: db.Layout, geometry: Geometry) -> db.Cell:
    cell = layout.create_cell(geometry.name)
    for shape in geometry.shapes:
        cell.shapes(layout.layer(*LAYERS[shape.layer])).insert(db.Box(*shape.box))
    for layer, text, x, y in geometry.labels:
        cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.Text(text, db.Trans(db.Point(x, y))))
    labelled = {(layer, text) for layer, text, _, _ in geometry.labels}
    for shape in geometry.shapes:
        if (shape.layer, shape.net) in labelled:
            cell.shapes(layout.layer(*LAYERS[shape.layer + ".pin"])).insert(db.Box(*shape.box))
    return cell


def slot_trans(boundary: tuple[int, int, int, int], row: int, column: int) -> db.Trans:
    """Placement of a cell in its slot, odd rows and odd columns mirrored about their shared edges."""
    x0, y0, x1, y1 = boundary
    width, height = x1 - x0, y1 - y0
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    # a mirrored cell's far edge lands on the near edge of its place
    dx = 2 * x0 + (column + 1) * width if flip_x else column * width
    dy = 2 * y0 + (row + 1) * height if flip_y else row * height
    turn = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[flip_x, flip_y]
    return db.Trans(turn, db.Vector(dx, dy))


def mirrored_array(layout: db.Layout, cell: db.Cell, geometry: Geometry, rows: int, columns: int, name: str) -> db.Cell:
    """Rows mirrored about their shared edges, columns likewise; row 0, column 0 as drawn."""
    top = layout.create_cell(name)
    for row in range(rows):
        for column in range(columns):
            top.insert(db.CellInstArray(cell.cell_index(), slot_trans(geometry.boundary, row, column)))
    return top


def write_gds(path: Path, layout: db.Layout) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def label_array(layout: db.Layout, top: db.Cell, geometry: Geometry, array) -> None:
    """Labels and pin shapes of every instance's ports, under the array's net names, in the top cell."""
    seen = set()
    for instance in top.each_inst():
        trans = instance.trans
        x0, y0, _, _ = geometry.boundary
        width = geometry.boundary[2] - x0
        height = geometry.boundary[3] - y0
        origin = trans * db.Point((x0 + geometry.boundary[2]) // 2, (y0 + geometry.boundary[3]) // 2)
        column = (origin.x - x0) // width
        row = (origin.y - y0) // height
        for layer, text, x, y in geometry.labels:
            net = array.net(text, row, column)
            point = trans * db.Point(x, y)
            shapes = [trans * db.Box(*shape.box) for shape in geometry.shapes if (shape.layer, shape.net) == (layer, text)]
            key = (net, layer, tuple(str(box) for box in shapes))
            if key in seen:
                continue
            seen.add(key)
            top.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.Text(net, db.Trans(point)))
            for box in shapes:
                top.shapes(layout.layer(*LAYERS[layer + ".pin"])).insert(box)
