"""Command line: python3 -m skysizer build [--out build] [--sizes FILE] [--periphery FILE]."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import netlist
from .cells import bitcell, layout, library, periphery
from .cells.tile import ROWS, Parts, parts
from .cells.tile import cell as tile_cell
from .sizing.cell_sizes import SIZES_FILE
from .views import lef, symbol, tile, verilog


def build(out: Path, sizes_file: Path = SIZES_FILE, periphery_file: Path = periphery.SIZES_FILE) -> list[Path]:
    chosen = parts(sizes_file, periphery_file)
    cell = chosen.bitcell
    array = bitcell.array2x2(cell)
    geometry = layout.bitcell_geometry(layout.sizes_of(cell), cell.name)
    written = [netlist.write(out / "spice" / f"{cell.name}.spice", cell),
               netlist.write(out / "spice" / f"{array.name}.spice", array.as_cell(), cell),
               lef.write(out / "lef" / f"{cell.name}.lef", cell, geometry)]

    alone = db.Layout()
    alone.dbu = 0.001
    layout.to_cell(alone, geometry)
    written.append(layout.write_gds(out / "gds" / f"{cell.name}.gds", alone))

    tiled = db.Layout()
    tiled.dbu = 0.001
    leaf = layout.to_cell(tiled, geometry)
    top = layout.mirrored_array(tiled, leaf, geometry, array.rows, array.columns, array.name)
    layout.label_array(tiled, top, geometry, array)
    written.append(layout.write_gds(out / "gds" / f"{array.name}.gds", tiled))

    for name in PERIPHERY:
        written += build_periphery(out, name, chosen)
    written += tile.build(out, chosen)

    # the tile's symbol and behavioural model, from its port table
    top = tile_cell(chosen)
    written += [symbol.write(out / "xschem" / f"{top.name}.sym", top),
                verilog.write(out / "verilog" / f"{top.name}.v", top, ROWS)]
    return written


# periphery cells built so far, in the order of skysizer.cells.periphery.MODULES
PERIPHERY: tuple[str, ...] = ("precharge", "write_driver", "sense_amp", "row_decoder")


def build_periphery(out: Path, name: str, chosen: Parts) -> list[Path]:
    cell = library.module(name).cell(chosen.periphery_sizes[name])
    geometry = chosen.geometry(name)
    drawn = db.Layout()
    drawn.dbu = 0.001
    layout.to_cell(drawn, geometry)
    return [netlist.write(out / "spice" / f"{cell.name}.spice", cell),
            lef.write(out / "lef" / f"{cell.name}.lef", cell, geometry),
            layout.write_gds(out / "gds" / f"{cell.name}.gds", drawn)]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="skysizer")
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--out", default="build", type=Path)
    parser.add_argument("--sizes", default=SIZES_FILE, type=Path, help="the bitcell's sizes (make size)")
    parser.add_argument("--periphery", default=periphery.SIZES_FILE, type=Path,
                        help="the periphery's sizes (make periphery-size)")
    args = parser.parse_args(argv)
    try:
        written = build(args.out, args.sizes, args.periphery)
    except (ValueError, periphery.PeripheryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
