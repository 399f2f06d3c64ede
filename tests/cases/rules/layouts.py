"""Small layouts for the rule scripts' tests and for the kit deck's agreement run.

python3 tests/cases/rules/layouts.py OUT_DIR writes the two planted layouts of doc/rules.rst.
"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from rules.layout import KIT_LAYERS  # noqa: E402


def write(path: Path, boxes: list[tuple[str, float, float, float, float]], name: str = "TOP") -> Path:
    """A GDS of one cell holding boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*KIT_LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x: float, y: float, size: float = 1.0) -> list[tuple[str, float, float, float, float]]:
    """A contacted p+ substrate tie with its lower left corner at (x, y)."""
    middle = size / 2
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
            ("Cont", x + middle - 0.08, y + middle - 0.08, x + middle + 0.08, y + middle + 0.08)]


def nplus_beside(reach: float, mirrored: bool = False) -> list[tuple[str, float, float, float, float]]:
    """A tie at the origin and an N+ strip to its right whose far end is reach um from the tie's edge."""
    boxes = tie(0.0, 0.0) + [("Activ", 2.0, 0.2, 1.0 + reach, 0.8)]
    if mirrored:
        boxes = [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in boxes]
    return boxes


def lines_beside(layer: str, wide: float, space: float, run: float, narrow: float,
                 wide_first: bool = True) -> list[tuple[str, float, float, float, float]]:
    """A wide line and a narrow one beside it at the given space, the narrow one alongside for the run."""
    length = run + 2 * max(wide, 2.0)
    wide_box = (0.0, 0.0, wide, length)
    low = (length - run) / 2
    narrow_box = (wide + space, low, wide + space + narrow, low + run)
    if not wide_first:
        wide_box, narrow_box = ((narrow + space, 0.0, narrow + space + wide, length), (0.0, low, narrow, low + run))
    return [(layer, *wide_box), (layer, *narrow_box)]


def planted(directory: Path) -> dict[str, Path]:
    """An N+ island reaching 25 um from its tie, and two Metal2 lines 0.23 um apart beside a 0.5 um line over 2 um."""
    directory.mkdir(parents=True, exist_ok=True)
    island = tie(0.0, 0.0) + [("Activ", 25.0, 0.2, 26.0, 0.8)]
    metal = lines_beside("Metal2", 0.5, 0.23, 2.0, 0.2)
    return {"lub": write(directory / "planted_lub.gds", island, "planted_lub"),
            "metal": write(directory / "planted_metal2.gds", metal, "planted_metal2")}


if __name__ == "__main__":
    for path in planted(Path(sys.argv[1])).values():
        print(f"wrote {path}")
