"""LEF abstracts of drawn cells."""

from __future__ import annotations

from pathlib import Path

from ..cells.layout import Geometry
from ..model import Cell

METALS = ("Metal1", "Metal2", "Metal3")


def _rect(box):
    x0, y0, x1, y1 = (value / 1000 for value in box)
    return f"RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"


def lef_text(cell: Cell, geometry: Geometry) -> str:
    x0, y0, x1, y1 = geometry.bbox()
    pinned = {(layer, text) for layer, text, _, _ in geometry.labels}
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {-x0 / 1000:.3f} {-y0 / 1000:.3f} ;",
             f"  FOREIGN {cell.name} {x0 / 1000:.3f} {y0 / 1000:.3f} ;",
             f"  SIZE {(x1 - x0) / 1000:.3f} BY {(y1 - y0) / 1000:.3f} ;",
             "  SYMMETRY X Y ;"]
    for port in cell.ports:
        shapes = [shape for shape in geometry.shapes if (shape.layer, shape.net) == (port.layer, port.name)]
        if not shapes:
            raise ValueError(f"{cell.name}: port {port.name} has no {port.layer} shape")
        lines += [f"  PIN {port.name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT",
                  f"      LAYER {port.layer} ;"]
        lines += [f"        {_rect(shape.box)}" for shape in shapes]
        lines += ["    END", f"  END {port.name}"]
    lines.append("  OBS")
    for metal in METALS:
        hidden = [shape for shape in geometry.shapes if shape.layer == metal and (metal, shape.net) not in pinned]
        if hidden:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(shape.box)}" for shape in hidden]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path: Path, cell: Cell, geometry: Geometry) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(cell, geometry))
    return path
