"""The 16x16 tile: bitcell array, column periphery and row decoder, as one netlist and one layout.

The array lies at the origin of the bitcell frame: column 0 from x = -175 nm,
row 0 from y = 0. Odd rows and odd columns are mirrored, so neighbours share
edges. Above each column lie the precharge and the write driver, below it the
sense amplifier, mirrored about the array's bottom edge. The row decoder lies
left of the array, as the floorplan draws it.

The cells' Metal2 rails run edge to edge and join across the columns. On the
right of the array, three Metal3 straps (VDD_CELL, VSS, VDD) collect the
supply rails through Via2, and the control rails (PRE_N, WE, SAE) pass under
the straps to pins on the tile's right edge. A Metal3 riser beyond the straps
joins the PRE_N rails of the precharge and the sense amplifiers. The decoder's
Metal3 supply lines rise past the array into the space left of the precharge
and write driver, where the column cells' VDD and VSS rails reach them. The address lines A2 and
A3 and WLEN rise to pins on the top edge; A0 and A1 keep their pins on the
decoder's bottom edge; D leaves at the top and Q at the bottom.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..model import Cell, Port
from ..sizing.cell_sizes import SIZES_FILE, Sizes, read_sizes
from . import bitcell, floorplan, layout, library, periphery
from .layout import LAYERS, Geometry

NAME = "sram6t_16x16"
ROWS, COLUMNS = floorplan.ROWS, floorplan.COLUMNS
ADDRESS_BITS = 4
# the cell whose nodes the butterfly, write and retention benches force
INNER = (7, 7)

# right-hand supply straps on Metal3, in nm
STRAP_GAP = 600             # array edge to the first strap
STRAP_WIDTH = 600
STRAP_SPACE = 400
STRAPS = ("VDD_CELL", "VSS", "VDD")
# PRE_N reaches both the precharge above the array and the sense amplifiers below it, so its
# two rails are joined by a Metal3 riser right of the straps
RISER = "PRE_N"
RISER_WIDTH = 300
PIN_LENGTH = 400            # pin stubs at the tile's edges
EDGE_MARGIN = 400           # PRE_N riser to the tile's right edge
VIA2 = 190
VIA_ENDCAP = 50             # Mn.c1
SUPPLIES = ("VDD", "VSS", "VDD_CELL")
CONTROLS = ("PRE_N", "WE", "SAE")


def ports() -> list[Port]:
    found = [Port(f"A{bit}", "INPUT", layer="Metal3") for bit in range(ADDRESS_BITS)]
    found += [Port(f"D{bit}", "INPUT", layer="Metal3") for bit in range(COLUMNS)]
    found += [Port(f"Q{bit}", "OUTPUT", layer="Metal3") for bit in range(COLUMNS)]
    found += [Port("PRE_N", "INPUT", layer="Metal2"), Port("WLEN", "INPUT", layer="Metal3"),
              Port("WE", "INPUT", layer="Metal2"), Port("SAE", "INPUT", layer="Metal2")]
    found += [Port("VDD", "INOUT", "POWER", layer="Metal3"), Port("VDD_CELL", "INOUT", "POWER", layer="Metal3"),
              Port("VSS", "INOUT", "GROUND", layer="Metal3")]
    return found


def cell_name(row: int, column: int) -> str:
    return f"r{row}c{column}"


@dataclass
class Parts:
    bitcell: Cell
    precharge: Cell
    write_driver: Cell
    sense_amp: Cell
    row_decoder: Cell
    periphery_sizes: dict[str, dict] = field(default_factory=dict)

    def all(self) -> list[Cell]:
        return [self.bitcell, self.precharge, self.write_driver, self.sense_amp, self.row_decoder]

    @property
    def sizes(self) -> Sizes:
        """The bitcell's sizes as its devices hold them, which the drawing and the frames follow."""
        return layout.sizes_of(self.bitcell)

    def geometry(self, name: str) -> Geometry:
        return library.module(name).geometry(self.periphery_sizes[name], self.sizes)


def parts(sizes_file: Path = SIZES_FILE, periphery_file: Path = periphery.SIZES_FILE) -> Parts:
    sizes = read_sizes(sizes_file)
    chosen = {name: periphery.read_sizes(name, periphery_file) for name in periphery.MODULES}
    made = {name: library.module(name).cell(chosen[name]) for name in periphery.MODULES}
    return Parts(bitcell.bitcell(sizes), made["precharge"], made["write_driver"], made["sense_amp"],
                 made["row_decoder"], chosen)


def cell(p: Parts | None = None) -> Cell:
    """The tile as instances of its parts, with the nets of the architecture's port table."""
    p = p or parts()
    instances = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            instances.append((cell_name(row, column), p.bitcell.name,
                              [f"BL{column}", f"BLB{column}", f"WL{row}", "VDD_CELL", "VSS"]))
    for column in range(COLUMNS):
        bl, blb = f"BL{column}", f"BLB{column}"
        instances.append((f"pre{column}", p.precharge.name, [bl, blb, "PRE_N", "VDD"]))
        instances.append((f"wd{column}", p.write_driver.name, [bl, blb, f"D{column}", "WE", "VDD", "VSS"]))
        instances.append((f"sa{column}", p.sense_amp.name, [bl, blb, "PRE_N", "SAE", f"Q{column}", "VDD", "VSS"]))
    address = [f"A{bit}" for bit in range(ADDRESS_BITS)]
    instances.append(("dec", p.row_decoder.name, address + ["WLEN"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"]))
    expected = {
        p.bitcell.name: ["BL", "BLB", "WL", "VDD_CELL", "VSS"],
        p.precharge.name: ["BL", "BLB", "PRE_N", "VDD"],
        p.write_driver.name: ["BL", "BLB", "D", "WE", "VDD", "VSS"],
        p.sense_amp.name: ["BL", "BLB", "PRE_N", "SAE", "Q", "VDD", "VSS"],
        p.row_decoder.name: address + ["WLEN"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"],
    }
    for part in p.all():
        if part.port_names() != expected[part.name]:
            raise ValueError(f"{part.name} has ports {part.port_names()}, and the tile wires {expected[part.name]}")
    return Cell(NAME, ports(), instances=instances)


# layout


def _column_trans(column: int, dy: int, below: bool, frame: floorplan.ColumnFrame) -> db.Trans:
    """Odd columns mirrored about x as the bitcells are; cells below the array mirrored about y."""
    trans = layout.slot_trans((frame.left, 0, frame.right, 1), 0, column)
    if below:
        trans = db.Trans(db.Trans.M0) * trans
    return db.Trans(db.Vector(0, dy)) * trans


def _rails(geometry: Geometry, frame: floorplan.ColumnFrame, nets) -> list[tuple[str, int, int]]:
    """Metal2 rails that run from edge to edge of a column cell, as (net, y0, y1) in the cell's frame."""
    return sorted((shape.net, shape.box[1], shape.box[3]) for shape in geometry.shapes
                  if shape.layer == "Metal2" and shape.net in nets
                  and shape.box[0] == frame.left and shape.box[2] == frame.right)


@dataclass
class TileLayout:
    layout: db.Layout
    top: db.Cell
    pins: dict[str, list[tuple[str, tuple[int, int, int, int]]]]
    bbox: tuple[int, int, int, int]


def draw(p: Parts | None = None) -> TileLayout:
    p = p or parts()
    drawn = p.sizes
    column, row = floorplan.frames(drawn)
    cell_geometry = layout.bitcell_geometry(drawn, p.bitcell.name)
    geometries = {name: p.geometry(name) for name in periphery.MODULES}

    out = db.Layout()
    out.dbu = 0.001
    leaf = layout.to_cell(out, cell_geometry)
    leaves = {name: layout.to_cell(out, g) for name, g in geometries.items()}
    top = out.create_cell(NAME)

    # array
    x0, y0, x1, y1 = cell_geometry.boundary
    width, height = x1 - x0, y1 - y0
    for r_ in range(ROWS):
        for c in range(COLUMNS):
            top.insert(db.CellInstArray(leaf.cell_index(), layout.slot_trans(cell_geometry.boundary, r_, c)))
    array_top = ROWS * height
    array_right = column.left + COLUMNS * width

    heights = {name: geometries[name].bbox()[3] for name in ("precharge", "write_driver", "sense_amp")}
    for name in heights:
        low = geometries[name].bbox()[1]
        if low != 0:
            raise ValueError(f"{name} reaches {low} nm below its edge at y = 0")
    placement = {"precharge": (array_top, False), "write_driver": (array_top + heights["precharge"], False),
                 "sense_amp": (0, True)}
    for c in range(COLUMNS):
        for name, (dy, below) in placement.items():
            top.insert(db.CellInstArray(leaves[name].cell_index(), _column_trans(c, dy, below, column)))
    top.insert(db.CellInstArray(leaves["row_decoder"].cell_index(), db.Trans(db.Vector(column.left, 0))))

    g = Geometry(NAME, (0, 0, 0, 0))
    pins: dict[str, list[tuple[str, tuple[int, int, int, int]]]] = {}
    tile_top = array_top + heights["precharge"] + heights["write_driver"]
    decoder = geometries["row_decoder"]
    tile_bottom = min(-heights["sense_amp"], decoder.bbox()[1])
    straps_left = array_right + STRAP_GAP
    strap_x = {net: straps_left + index * (STRAP_WIDTH + STRAP_SPACE) for index, net in enumerate(STRAPS)}
    riser_x = strap_x[STRAPS[-1]] + STRAP_WIDTH + STRAP_SPACE
    tile_right = riser_x + RISER_WIDTH + EDGE_MARGIN

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))
        g.add(layer, *box, net)

    # straps, whole pins on Metal3
    for net, x in strap_x.items():
        pin(net, "Metal3", (x, tile_bottom, x + STRAP_WIDTH, tile_top))

    def via2(x, y, net):
        half = VIA2 // 2
        g.add("Via2", x - half, y - half, x + half, y + half, net)

    # rails of every column cell and of the array, out to the straps or the right edge
    rails = []
    for name, (dy, below) in placement.items():
        for net, low, high in _rails(geometries[name], column, SUPPLIES + CONTROLS):
            rails.append((net, -high, -low) if below else (net, dy + low, dy + high))
    for r_ in range(ROWS):
        half = row.rail_width // 2
        rails.append(("VSS", row.vss_center(r_) - half, row.vss_center(r_) + half))
        if r_ % 2 == 0:
            rails.append(("VDD_CELL", row.vdd_cell_center(r_) - half, row.vdd_cell_center(r_) + half))
    for net, low, high in rails:
        centre = (low + high) // 2
        if net in STRAPS:
            strap = strap_x[net]
            g.add("Metal2", array_right, low, strap + STRAP_WIDTH, high, net)
            via2(strap + STRAP_WIDTH // 2, centre, net)
        else:
            g.add("Metal2", array_right, low, tile_right, high, net)
            pin(net, "Metal2", (tile_right - PIN_LENGTH, low, tile_right, high))
    joined = sorted((low + high) // 2 for net, low, high in rails if net == RISER)
    if len(joined) != 2:
        raise ValueError(f"{RISER} has {len(joined)} rails, where the riser joins the precharge's and the sense "
                         f"amplifier's")
    g.add("Metal3", riser_x, joined[0] - VIA2 // 2 - VIA_ENDCAP, riser_x + RISER_WIDTH,
          joined[-1] + VIA2 // 2 + VIA_ENDCAP, RISER)
    for centre in joined:
        via2(riser_x + RISER_WIDTH // 2, centre, RISER)

    # the decoder's supply lines up to the column cells' rails above the array
    lines = {shape.net: shape.box for shape in decoder.shapes if shape.layer == "Metal3"}
    shift = column.left
    upper = [(net, low, high) for net, low, high in rails if low >= array_top and net in ("VDD", "VSS")]
    for net in ("VDD", "VSS"):
        lx0, _, lx1, ly1 = lines[net]
        lx0, lx1 = lx0 + shift, lx1 + shift
        mine = [(low, high) for n, low, high in upper if n == net]
        if not mine:
            raise ValueError(f"no {net} rail above the array reaches the decoder")
        reach = max(high for low, high in mine) - row.rail_width // 2 + VIA2 // 2 + VIA_ENDCAP
        g.add("Metal3", lx0, ly1, lx1, reach, net)
        for low, high in mine:
            via2((lx0 + lx1) // 2, (low + high) // 2, net)
    west = min(lines[net][0] for net in ("VDD", "VSS")) + shift + (lines["VSS"][2] - lines["VSS"][0]) // 2 \
        - VIA2 // 2 - VIA_ENDCAP
    for net, low, high in upper:
        g.add("Metal2", west, low, column.left, high, net)

    # A2, A3 and WLEN rise from the array's bottom edge to the top edge; A0 and A1 leave at the bottom
    for net in ("A2", "A3", "WLEN"):
        lx0, ly0, lx1, ly1 = lines[net]
        if ly1 != 0:
            raise ValueError(f"the decoder's {net} line ends at {ly1} nm, not at the array's bottom edge")
        g.add("Metal3", lx0 + shift, ly1, lx1 + shift, tile_top, net)
        pin(net, "Metal3", (lx0 + shift, tile_top - PIN_LENGTH, lx1 + shift, tile_top))
    for net in ("A0", "A1"):
        lx0, ly0, lx1, _ = lines[net]
        if ly0 != tile_bottom:
            raise ValueError(f"the decoder's {net} line starts at {ly0} nm, not at the tile's bottom edge")
        pin(net, "Metal3", (lx0 + shift, ly0, lx1 + shift, ly0 + PIN_LENGTH))

    # D at the write drivers' far edge, Q from the sense amplifiers' far edge down to the tile's
    d_line = [shape.box for shape in geometries["write_driver"].shapes
              if (shape.layer, shape.net) == ("Metal3", "D") and shape.box[3] == heights["write_driver"]]
    q_line = [shape.box for shape in geometries["sense_amp"].shapes
              if (shape.layer, shape.net) == ("Metal3", "Q") and shape.box[3] == heights["sense_amp"]]
    if len(d_line) != 1 or len(q_line) != 1:
        raise ValueError("the write driver's D or the sense amplifier's Q does not reach the far edge once")
    for c in range(COLUMNS):
        d = _column_trans(c, placement["write_driver"][0], False, column) * db.Box(*d_line[0])
        pin(f"D{c}", "Metal3", (d.left, tile_top - PIN_LENGTH, d.right, tile_top))
        q = _column_trans(c, 0, True, column) * db.Box(*q_line[0])
        g.add("Metal3", q.left, tile_bottom, q.right, q.bottom, f"Q{c}")
        pin(f"Q{c}", "Metal3", (q.left, tile_bottom, q.right, tile_bottom + PIN_LENGTH))

    missing = [port.name for port in ports() if port.name not in pins]
    if missing:
        raise ValueError(f"the tile has no pin for {', '.join(missing)}")
    for shape in g.shapes:
        top.shapes(out.layer(*LAYERS[shape.layer])).insert(db.Box(*shape.box))
    for net, boxes in pins.items():
        for layer_name, box in boxes:
            top.shapes(out.layer(*LAYERS[layer_name + ".pin"])).insert(db.Box(*box))
        layer_name, box = boxes[0]
        centre = db.Point((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        top.shapes(out.layer(*LAYERS[layer_name + ".text"])).insert(db.Text(net, db.Trans(centre)))
    left = column.left - decoder.bbox()[2] + decoder.bbox()[0]
    top.shapes(out.layer(*LAYERS["prBoundary"])).insert(db.Box(left, tile_bottom, tile_right, tile_top))
    return TileLayout(out, top, pins, (left, tile_bottom, tile_right, tile_top))
