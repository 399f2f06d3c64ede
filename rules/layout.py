"""Reading a built GDS for the project's own rule scripts."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

# (layer, datatype) as in the kit's KLayout DRC deck (rule_decks/layers_def.drc)
KIT_LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class LayoutError(RuntimeError):
    pass


class Layout:
    """Flattened layers of every top cell of one GDS, in um through the database unit."""

    def __init__(self, path: str | Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LayoutError(f"{self.path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise LayoutError(f"{self.path}: unreadable ({str(error).splitlines()[0]})") from error
        self.tops = self.layout.top_cells()
        if not self.tops:
            raise LayoutError(f"{self.path}: no cell")
        self.dbu = self.layout.dbu
        self.name = ",".join(cell.name for cell in self.tops)

    def region(self, name: str) -> db.Region:
        region = db.Region()
        index = self.layout.find_layer(*KIT_LAYERS[name])
        if index is None:
            return region
        for cell in self.tops:
            region.insert(cell.begin_shapes_rec(index))
        return region.merged()

    def to_dbu(self, value_um: float) -> int:
        return int(round(value_um / self.dbu))

    def to_um(self, value_dbu: float) -> float:
        return value_dbu * self.dbu
