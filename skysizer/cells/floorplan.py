"""Where the periphery meets the array: pitches, bit line and word line tracks, and keep-out bands.

Column cells (precharge, write driver, sense amplifier) are drawn with the edge
that faces the array at y = 0 and the cell above it, at the bitcell's width.
The tile mirrors them about that edge where they sit below the array, and
mirrors every odd column about x as it does the bitcells. The row decoder is
drawn with the array's left edge at x = 0 and the array's bottom edge at y = 0,
so that its word line pins land on the bitcells' word line tracks.
"""

from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

from . import layout
from ..sizing.cell_sizes import Sizes, read_sizes

ROWS = 16
COLUMNS = 16
# the array's N-well reaches 1.405 um from its top and bottom edges and to its
# left and right edges, and NW.b1 asks 1.8 um to a well on another net
NWELL_SPACE_OTHER_NET = 1800


@dataclass(frozen=True)
class ColumnFrame:
    left: int
    right: int
    bl: tuple[int, int]
    blb: tuple[int, int]
    edge_band: int          # from y = 0: only the bit lines' Metal1 (and VSS Metal1 on the tie column) inside
    nwell_from_edge: int    # least y of an N-well on a net other than VDD_CELL
    tie_column: tuple[int, int]

    @property
    def width(self) -> int:
        return self.right - self.left


@dataclass(frozen=True)
class RowFrame:
    pitch: int
    wl_width: int
    wl_offset: int          # word line centre from the row's own bottom edge, before mirroring
    vss_offset: int         # VSS rail centre, likewise
    rail_width: int
    edge_band: int          # from x = 0 leftward: only word line Metal2 stubs inside
    nwell_from_edge: int

    def wl_center(self, row: int) -> int:
        """Word line centre of a row: even rows as drawn, odd rows mirrored about their lower edge's neighbour."""
        if row % 2 == 0:
            return row * self.pitch + self.wl_offset
        return (row + 1) * self.pitch - self.wl_offset

    def vss_center(self, row: int) -> int:
        if row % 2 == 0:
            return row * self.pitch + self.vss_offset
        return (row + 1) * self.pitch - self.vss_offset

    def vdd_cell_center(self, row: int) -> int:
        """The VDD_CELL rail lies on the edge that a row shares with its mirror above or below."""
        return (row + 1) * self.pitch if row % 2 == 0 else row * self.pitch


def _shape(geometry: layout.Geometry, layer: str, net: str):
    boxes = [shape.box for shape in geometry.shapes if (shape.layer, shape.net) == (layer, net)]
    if len(boxes) != 1:
        raise ValueError(f"the bitcell has {len(boxes)} {layer} shapes on {net}, not one")
    return boxes[0]


@lru_cache(maxsize=4)
def frames(sizes: Sizes | None = None) -> tuple[ColumnFrame, RowFrame]:
    s = sizes or read_sizes()
    geometry = layout.bitcell_geometry(s)
    p = layout.plan(s)
    left, bottom, right, top = geometry.boundary
    bl, blb = _shape(geometry, "Metal1", "BL"), _shape(geometry, "Metal1", "BLB")
    wl = [box for box in (shape.box for shape in geometry.shapes if (shape.layer, shape.net) == ("Metal2", "WL"))]
    vss = _shape(geometry, "Metal2", "VSS")
    nwell = _shape(geometry, "NWell", "VDD_CELL")
    tie = [shape.box for shape in geometry.shapes if shape.layer == "pSD" and shape.net == "VSS"][0]
    vss_column = [shape.box for shape in geometry.shapes if shape.layer == "Metal1" and shape.net == "VSS"][0]
    if len(wl) != 1:
        raise ValueError("the bitcell has more than one word line Metal2 shape")

    # the tie reaches past the edge by its pSD, and its Metal1 by the contact's half
    tie_reach = -tie[1]
    edge_band = layout.up5(tie_reach + 220)
    nwell_from_edge = max(edge_band, NWELL_SPACE_OTHER_NET - (nwell[1] - bottom))
    column = ColumnFrame(left, right, (bl[0], bl[2]), (blb[0], blb[2]), edge_band, nwell_from_edge,
                         (vss_column[0], vss_column[2]))

    wl_box = wl[0]
    row = RowFrame(pitch=top - bottom, wl_width=wl_box[3] - wl_box[1], wl_offset=(wl_box[1] + wl_box[3]) // 2 - bottom,
                   vss_offset=(vss[1] + vss[3]) // 2 - bottom, rail_width=vss[3] - vss[1],
                   edge_band=edge_band, nwell_from_edge=NWELL_SPACE_OTHER_NET)
    return column, row
