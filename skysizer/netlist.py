"""SPICE views of the typed cells."""

from __future__ import annotations

from pathlib import Path

from .model import Cell


def spice_text(top: Cell, *subcells: Cell) -> str:
    body = "\n\n".join(cell.subckt() for cell in (*subcells, top))
    return f"* {top.name}, written by skysizer.netlist from the typed model\n\n{body}\n"


def write(path: Path, top: Cell, *subcells: Cell) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text(top, *subcells))
    return path
