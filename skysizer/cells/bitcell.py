"""The 6T bitcell and its mirrored arrays as typed cells."""

from __future__ import annotations

from ..model import Array, Cell, Device, Port
from ..sizing.cell_sizes import Sizes, read_sizes

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

PORTS = [
    Port("BL", "INOUT", layer="Metal1"),
    Port("BLB", "INOUT", layer="Metal1"),
    Port("WL", "INPUT", layer="Metal2"),
    Port("VDD_CELL", "INOUT", "POWER", layer="Metal2"),
    Port("VSS", "INOUT", "GROUND", layer="Metal2"),
]


def bitcell(sizes: Sizes | None = None, name: str = "sram6t_cell") -> Cell:
    s = sizes or read_sizes()
    devices = [
        Device("PDL", NMOS, "Q", "QB", "VSS", "VSS", s.pd_w, s.pd_l),
        Device("PUL", PMOS, "Q", "QB", "VDD_CELL", "VDD_CELL", s.pu_w, s.pu_l),
        Device("PGL", NMOS, "BL", "WL", "Q", "VSS", s.pg_w, s.pg_l),
        Device("PDR", NMOS, "QB", "Q", "VSS", "VSS", s.pd_w, s.pd_l),
        Device("PUR", PMOS, "QB", "Q", "VDD_CELL", "VDD_CELL", s.pu_w, s.pu_l),
        Device("PGR", NMOS, "BLB", "WL", "QB", "VSS", s.pg_w, s.pg_l),
    ]
    return Cell(name, list(PORTS), devices)


def array2x2(cell: Cell) -> Array:
    return Array("sram6t_array2x2", cell, rows=2, columns=2)
