"""Built views, decks and commands of two trees of the project, compared: python3 tests/compare_builds.py BASE NEW.

Netlists, LEF, decks, data files and the reduced tile netlist are compared byte by byte,
every GDS by a KLayout XOR of each layer over its flattened top cell, and each command by
its exit status and output.
"""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

BYTE_GLOBS = ("build/spice/*.spice", "build/lef/*.lef", "benches/*.sp", "data/*.toml", "data/tables/*.npz")
REQUIRED = ("build/reduced/sram6t_16x16.spice",)
GDS_GLOB = "build/gds/*.gds"
# the periphery sizes take a Magic extraction of the bitcell and one short ngspice run
BUILD = (("-m", "skysizer", "build"), ("-m", "skysizer.benchdecks"), ("-m", "skysizer.periphery", "size"))
# the sign-off's settings are taken out, so the sign-off commands stop at their first check
COMMANDS = (("-m", "skysizer", "--help"), ("-m", "skysizer.tables", "--help"), ("-m", "skysizer.optimise", "--help"),
            ("-m", "skysizer.periphery", "--help"), ("-m", "skysizer.mc", "--help"), ("-m", "skysizer.snm", "--help"),
            ("-m", "skysizer.benchdecks", "--help"), ("-m", "skysizer.reduce", "--help"),
            ("-m", "skysizer.reduction", "--help"), ("-m", "skysizer.costprobe", "--help"),
            ("-m", "skysizer.tilebench"), ("-m", "skysizer.retention"))


class CompareError(RuntimeError):
    pass


def environment() -> dict[str, str]:
    kept = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return kept | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def run(tree: Path, arguments: tuple[str, ...]) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, *arguments], cwd=tree, env=environment(), capture_output=True, text=True,
                          timeout=600)


def build(tree: Path) -> None:
    for arguments in BUILD:
        done = run(tree, arguments)
        if done.returncode != 0:
            raise CompareError(f"{' '.join(arguments)} failed in {tree}:\n{done.stdout}{done.stderr}")


def paired(base: Path, new: Path, pattern: str) -> list[str]:
    """Paths of one glob, relative to the tree; both trees must hold the same non-empty set."""
    found = [{str(path.relative_to(tree)) for path in tree.glob(pattern)} for tree in (base, new)]
    if not found[0] and not found[1]:
        raise CompareError(f"neither tree holds {pattern}")
    if found[0] != found[1]:
        raise CompareError(f"{pattern}: only in {base}: {sorted(found[0] - found[1])}, "
                           f"only in {new}: {sorted(found[1] - found[0])}")
    return sorted(found[0])


def flat_shapes(path: Path) -> tuple[db.Layout, dict, dict, dict]:
    """The layout, and per layer its flattened region, its count of shapes and its labels.

    The regions read from the layout as they are used, so the layout must be kept while they are.
    """
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CompareError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    regions, counts, texts = {}, {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = db.Region(top.begin_shapes_rec(index))
        counts[key] = regions[key].count()
        found = Counter()
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found[(text.string, text.x, text.y)] += 1
            shapes.next()
        texts[key] = found
    return layout, regions, counts, texts


def gds_differences(base: Path, new: Path) -> list[str]:
    """Layers on which two layouts differ: shapes left by the XOR, a count of shapes, or a label."""
    layout_a, regions_a, counts_a, texts_a = flat_shapes(base)
    layout_b, regions_b, counts_b, texts_b = flat_shapes(new)
    found = []
    name_a, name_b = layout_a.top_cell().name, layout_b.top_cell().name
    if (name_a, layout_a.dbu) != (name_b, layout_b.dbu):
        found.append(f"top cell {name_a} at {layout_a.dbu} against {name_b} at {layout_b.dbu}")
    for key in sorted(set(regions_a) | set(regions_b)):
        a, b = regions_a.get(key, db.Region()), regions_b.get(key, db.Region())
        left = (a ^ b).count()
        if left:
            found.append(f"layer {key[0]}/{key[1]}: {left} polygons in the XOR")
        if counts_a.get(key, 0) != counts_b.get(key, 0):
            found.append(f"layer {key[0]}/{key[1]}: {counts_a.get(key, 0)} against {counts_b.get(key, 0)} shapes")
        if texts_a.get(key, Counter()) != texts_b.get(key, Counter()):
            found.append(f"layer {key[0]}/{key[1]}: labels differ")
    return found


def compare(base: Path, new: Path) -> tuple[list[str], int]:
    lines, differing = [], 0

    files = [name for pattern in BYTE_GLOBS for name in paired(base, new, pattern)]
    for name in REQUIRED:
        missing = [str(tree / name) for tree in (base, new) if not (tree / name).is_file()]
        if missing:
            raise CompareError(f"missing: {', '.join(missing)}")
        files.append(name)
    for name in files:
        same = (base / name).read_bytes() == (new / name).read_bytes()
        differing += not same
        lines.append(f"{'same' if same else 'DIFFERS'}  bytes  {name}")

    layouts = paired(base, new, GDS_GLOB)
    for name in layouts:
        found = gds_differences(base / name, new / name)
        differing += bool(found)
        lines.append(f"{'same' if not found else 'DIFFERS'}  xor    {name}" + "".join(f"\n    {f}" for f in found))

    for arguments in COMMANDS:
        a, b = run(base, arguments), run(new, arguments)
        same = (a.returncode, a.stdout, a.stderr) == (b.returncode, b.stdout, b.stderr)
        if a.returncode != 0 and "--help" in arguments:
            same = False
        differing += not same
        lines.append(f"{'same' if same else 'DIFFERS'}  exit {a.returncode}/{b.returncode}  python3 {' '.join(arguments)}")

    lines.append(f"{len(files)} files compared byte by byte, {len(layouts)} layouts by XOR, {len(COMMANDS)} commands; "
                 f"{differing} differ")
    return lines, differing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tests/compare_builds.py")
    parser.add_argument("base", type=Path)
    parser.add_argument("new", type=Path)
    parser.add_argument("--run", action="store_true", help="build both trees, write their decks and size their periphery first")
    args = parser.parse_args(argv)
    base, new = args.base.resolve(), args.new.resolve()
    try:
        for tree in (base, new):
            if not (tree / "skysizer").is_dir():
                raise CompareError(f"{tree} is no tree of the project")
        if args.run:
            build(base)
            build(new)
        lines, differing = compare(base, new)
    except (CompareError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
