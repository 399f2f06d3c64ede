"""The tile's netlist, its LEF with obstructions cut back around the pins, and its GDS."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import netlist
from ..cells import layout
from ..cells.layout import LAYERS
from ..cells.tile import NAME, Parts, TileLayout, cell, draw, parts
from ..model import Cell
from . import lef


def write_netlist(path: Path, p: Parts | None = None) -> Path:
    p = p or parts()
    return netlist.write(path, cell(p), *p.all())


# LEF: pins as drawn; obstructions over the whole tile on each metal, cut back around the pins


METALS = ("Metal1", "Metal2", "Metal3")
OBS_HALO = 210              # M2.b and M3.b; Metal1 has no pin


def obstructions(t: TileLayout) -> dict[str, list[tuple[int, int, int, int]]]:
    found = {}
    whole = db.Region(db.Box(*t.bbox))
    for metal in METALS:
        drawn = db.Region(t.top.begin_shapes_rec(t.layout.layer(*LAYERS[metal]))).merged()
        pins = db.Region()
        for boxes in t.pins.values():
            for layer_name, box in boxes:
                if layer_name == metal:
                    pins.insert(db.Box(*box))
        halo = pins.sized(OBS_HALO)
        blocked = ((whole - halo) + ((drawn - pins) & halo)).merged()
        outside = drawn - whole
        if not outside.is_empty():
            raise ValueError(f"{metal} reaches out of the tile's box at {outside.bbox()}")
        boxes = []
        for polygon in blocked.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise ValueError(f"{metal}: an obstruction at {box} is not a rectangle")
            boxes.append((box.left, box.bottom, box.right, box.top))
        found[metal] = sorted(boxes)
    return found


def lef_text(t: TileLayout, c: Cell) -> str:
    x0, y0, x1, y1 = t.bbox
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {c.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {-x0 / 1000:.3f} {-y0 / 1000:.3f} ;",
             f"  FOREIGN {c.name} {x0 / 1000:.3f} {y0 / 1000:.3f} ;",
             f"  SIZE {(x1 - x0) / 1000:.3f} BY {(y1 - y0) / 1000:.3f} ;",
             "  SYMMETRY X Y ;"]
    for port in c.ports:
        boxes = t.pins.get(port.name, [])
        if not boxes:
            raise ValueError(f"{c.name}: port {port.name} has no pin")
        outside = [box for _, box in boxes if not db.Box(*box).inside(db.Box(*t.bbox))]
        if outside:
            raise ValueError(f"{c.name}: a pin of {port.name} at {outside[0]} lies outside the tile")
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in METALS:
            mine = [box for layer_name, box in boxes if layer_name == metal]
            if mine:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {lef._rect(box)}" for box in mine]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal, boxes in obstructions(t).items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {lef._rect(box)}" for box in boxes]
    lines += ["  END", f"END {c.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def build(out: Path, p: Parts | None = None) -> list[Path]:
    p = p or parts()
    c = cell(p)
    t = draw(p)
    lef_path = out / "lef" / f"{NAME}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef_text(t, c))
    return [write_netlist(out / "spice" / f"{NAME}.spice", p), lef_path,
            layout.write_gds(out / "gds" / f"{NAME}.gds", t.layout)]
