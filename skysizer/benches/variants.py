"""Tiles of other cell pitches, each built and checked on its own: python3 -m skysizer.variants sizes | run."""

from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..cells import (column, column_sizing, floorplan, layout, library, optimise, periphery, row_decoder_sizing,
                     sense_amp_sizing)
from ..cells.library import GENERATOR
from ..cells.periphery import MODULES, ROOT
from ..model import GRID_UM
from ..sizing import spicerun, tables
from ..sizing.cell_sizes import Sizes, first_sizes, inputs_from_tables, read_sizes

CASES = ROOT / "tests" / "cases" / "variants"
BUILD = ROOT / "build" / "variants"
REPORT = ROOT / "reports" / "variants.md"
CELLS = ("sram6t_cell", "sram6t_array2x2", "sram6t_precharge", "sram6t_write_driver", "sram6t_sense_amp",
         "sram6t_row_decoder", "sram6t_16x16")
# the variants must differ from the committed pitch by at least this much
PITCH_STEP_NM = 50
VDD = 1.2


# sizes by rule

def classic() -> Sizes:
    return first_sizes(inputs_from_tables())


def narrowest() -> Sizes:
    """The narrowest pitch that the drawing plan gives over the optimiser's width ranges at the
    shortest length, and of those the least bounding box, then the narrowest devices."""
    length = optimise.LENGTHS_UM[0]
    steps = {key: range(round((high - low) / GRID_UM) + 1) for key, (low, high) in optimise.RANGES.items()}
    lows = {key: low for key, (low, _) in optimise.RANGES.items()}
    best = None
    for pd in steps["pd_w"]:
        for pg in steps["pg_w"]:
            for pu in steps["pu_w"]:
                widths = [round(lows[key] + step * GRID_UM, 3) for key, step in (("pd_w", pd), ("pg_w", pg), ("pu_w", pu))]
                sizes = Sizes(widths[0], length, widths[1], length, widths[2], length,
                              round(widths[0] / widths[1], 4), round(widths[2] / widths[1], 4))
                try:
                    plan = layout.plan(sizes)
                except ValueError:
                    continue
                key = (plan.right - plan.left, layout.area_um2(sizes), widths)
                if best is None or key < best[0]:
                    best = (key, sizes)
    if best is None:
        raise ValueError("no size in the optimiser's ranges can be drawn")
    return best[1]


@dataclass(frozen=True)
class Rule:
    name: str
    says: str
    sizes: Callable[[], Sizes]


RULES = (
    Rule("wide", "the first sizes of the classic read and write constraints (cell ratio 1.5 on a 0.20 um access "
                 "device), where make size starts", classic),
    Rule("narrow", "the narrowest pitch of the drawing plan over the optimiser's width ranges at 0.13 um, "
                   "least bounding box among those", narrowest),
)


def pitch_nm(sizes: Sizes) -> int:
    column, _ = floorplan.frames(sizes)
    return column.width


def sizes_toml(rule: Rule, sizes: Sizes) -> str:
    """A sizes file in the form of data/sizes.toml, with the table model's figures at the chosen point."""
    found = optimise.evaluate(sizes)
    if not found.drawable:
        raise ValueError(f"{rule.name}: {found.note}")
    lines = [f"# {rule.name} variant, chosen by rule: {rule.says}",
             f"# written by python3 -m skysizer.variants sizes; pitch {pitch_nm(sizes)} nm, "
             f"committed cell {pitch_nm(read_sizes())} nm",
             "",
             "[sizes]",
             f"pd_w = {sizes.pd_w}", f"pd_l = {sizes.pd_l}", f"pg_w = {sizes.pg_w}", f"pg_l = {sizes.pg_l}",
             f"pu_w = {sizes.pu_w}", f"pu_l = {sizes.pu_l}",
             "",
             "[predicted]",
             f"area_um2 = {found.area_um2:.4f}",
             f"leakage_pa = {found.leakage_pa:.3f}",
             f"read_mean_mv = {found.read_mean_mv:.2f}",
             f"read_sigma_mv = {found.read_sigma_mv:.2f}",
             f"read_3sigma_mv = {found.read_3sigma_mv:.2f}",
             f"shortfall_mv = {found.shortfall_mv:.2f}"]
    for corner, f in found.corners.items():
        lines.append(f"{corner} = {{hold_snm_mv = {f.hold_snm_mv:.2f}, read_snm_mv = {f.read_snm_mv:.2f}, "
                     f"write_margin_mv = {f.write_margin_mv:.2f}}}")
    return "\n".join(lines) + "\n"


def write_sizes() -> list[Path]:
    CASES.mkdir(parents=True, exist_ok=True)
    written = []
    for rule in RULES:
        path = CASES / f"{rule.name}.toml"
        path.write_text(sizes_toml(rule, rule.sizes()))
        written.append(path)
    return written


def sizes_file(name: str) -> Path:
    path = CASES / f"{name}.toml"
    if not path.is_file():
        raise ValueError(f"{path} is missing; run python3 -m skysizer.variants sizes")
    return path


# build and sign-off

def folder(name: str) -> Path:
    return BUILD / name


def config_text(name: str) -> str:
    """A sign-off configuration of the variant's own build, beside the locked limits."""
    base = folder(name).relative_to(ROOT)
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    return "\n".join([
        'include = "signoff/sram6t.limits.toml"',
        f'name = "variant_{name}"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{base}/gds/{{cell}}.gds"',
        f'schematic = "{base}/spice/{{cell}}.spice"',
        f'lef = ["{base}/lef/{{cell}}.lef"]',
        "",
        "[[cell]]",
        'name = "sram6t_array2x2"',
        'joined = ["VSS"]',
        "lef = []",
        "",
    ])


def run(arguments: list[str], log: Path) -> int:
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as out:
        done = subprocess.run(arguments, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    return done.returncode


def build(name: str, periphery_file: Path) -> Path:
    out = folder(name)
    command = [sys.executable, "-m", "skysizer", "build", "--sizes", str(sizes_file(name)),
               "--periphery", str(periphery_file), "--out", str(out)]
    if run(command, out / "build.log") != 0:
        raise RuntimeError(f"{name}: the build failed, see {out / 'build.log'}")
    config = out / "signoff.toml"
    config.write_text(config_text(name))
    return config


def signoff(name: str, config: Path) -> dict[str, dict[str, str]]:
    """drc and lvs of every cell; a check without a verdict in the report counts as failed."""
    out = folder(name) / "signoff"
    code = run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs", "-j", "1",
                "--out", str(out.relative_to(ROOT))], folder(name) / "signoff.log")
    report = out / "report.json"
    if not report.is_file():
        raise RuntimeError(f"{name}: signoff left no {report} (exit {code})")
    return verdicts(json.loads(report.read_text()))


def verdicts(report: dict) -> dict[str, dict[str, str]]:
    """pass or fail of each cell; a failing item is named CELL/RULE."""
    found = {cell: {"drc": "missing", "lvs": "missing"} for cell in CELLS}
    for check in ("drc", "lvs"):
        for item in report.get("checks", {}).get(check, {}).get("items", []):
            cell = str(item.get("name", "")).split("/")[0]
            if cell not in found:
                continue
            status = str(item.get("status", "missing"))
            if found[cell][check] in ("missing", "pass"):
                found[cell][check] = status
    return found


# periphery sizes that follow the cell

WORD_LINE_CURRENT_A = 10e-6
SWING = (0.1, 0.9)


def word_line_deck() -> str:
    """16 cells on one word line, bit lines at VDD, the line charged by a constant current."""
    lines = ["word line load of 16 cells by a constant current",
             ".param vdd=1.2", ".lib cornerMOSlv.lib mos_tt", ".include ../build/extracted/sram6t_cell.spice", "",
             "vsupply vdd 0 {vdd}",
             f"iwl 0 wl dc {WORD_LINE_CURRENT_A:g}"]
    lines += [f"xc{column} vdd vdd wl vdd 0 sram6t_cell" for column in range(floorplan.COLUMNS)]
    lines.append(".ic v(wl)=0 " + " ".join(f"v(xc{c}.q)={'{vdd}' if c % 2 else 0} v(xc{c}.qb)={0 if c % 2 else '{vdd}'}"
                                           for c in range(floorplan.COLUMNS)))
    lines.append(".tran 2p 8n")
    for name, share in zip(("low", "high"), SWING):
        lines.append(f".meas tran t_{name} when v(wl)={share * VDD:g} rise=1")
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def word_line_ff(extracted: Path, out: Path, corner: str = row_decoder_sizing.SIZING_CORNER) -> float:
    process, temp = spicerun.process_of(corner)
    log = spicerun.run_deck(word_line_deck(), out, {"sram6t_cell": extracted}, process, temp)
    seconds = spicerun.figure(log, "t_high") - spicerun.figure(log, "t_low")
    return WORD_LINE_CURRENT_A * seconds / ((SWING[1] - SWING[0]) * VDD) * 1e15


def read_current_ua(sizes: Sizes, corner: str) -> float:
    """Current of the access device into the pull-down, both on, bit line at VDD, by bisection on Q."""
    nmos = tables.tables()["nmos"]
    access, pull_down = nmos.sized(corner, sizes.pg_w, sizes.pg_l), nmos.sized(corner, sizes.pd_w, sizes.pd_l)
    low, high = 0.0, VDD
    for _ in range(40):
        q = (low + high) / 2
        if float(access.current(VDD, VDD, q, 0.0)) > float(pull_down.current(VDD, q, 0.0, 0.0)):
            low = q
        else:
            high = q
    return float(pull_down.current(VDD, (low + high) / 2, 0.0, 0.0)) * 1e6


def required_split_mv(sense: dict) -> float:
    """Three sigma of the pair by the Pelgrom coefficient, plus the sense margin; the mean is taken as zero."""
    return 3 * sense_amp_sizing.pair_sigma_mv(sense["pair_w"], sense["pair_l"]) + periphery.SENSE_MARGIN_MV


def extract_cell(name: str, config: Path) -> Path:
    out = folder(name)
    code = run(["signoff", "extract", str(config.relative_to(ROOT)), "sram6t_cell",
                "--out", str((out / "extract").relative_to(ROOT)), "--to", str((out / "extracted").relative_to(ROOT))],
               out / "extract.log")
    extracted = out / "extracted" / "sram6t_cell.spice"
    if code != 0 or not extracted.is_file():
        raise RuntimeError(f"{name}: signoff extract failed, see {out / 'extract.log'}")
    return extracted


@dataclass
class Figures:
    pitch_nm: int
    height_nm: int
    restore_ff: float
    write_ff: float
    word_line_ff: float
    read_ua: dict[str, float]
    split_mv: float

    def split_ps(self) -> float:
        """Time for the slowest read current to put the required split on the bit line."""
        return self.restore_ff * 1e-15 * self.split_mv * 1e-3 / (min(self.read_ua.values()) * 1e-6) * 1e12


def periphery_file(name: str) -> Path:
    return CASES / f"{name}.periphery.toml"


def size_periphery(name: str) -> Figures:
    """The committed periphery with every size that follows the cell sized again for this one.

    The sense amplifier's logic width follows the column width and needs no extraction, so it
    comes first and lets the cell be built and extracted for the bit line and word line loads.
    """
    cell_file = sizes_file(name)
    sizes = read_sizes(cell_file)
    chosen = {module: periphery.read_sizes(module) for module in MODULES}
    chosen["sense_amp"] = sense_amp_sizing.size(bitcell=sizes)
    target = periphery_file(name)
    target.write_text(library.sizes_text(chosen, f"{name} variant: {GENERATOR}"))
    extracted = extract_cell(name, build(name, target))

    load = column.load(column.SIZING_CORNER, folder(name) / "load", extracted, sizes)
    chosen["precharge"] = column_sizing.precharge_size(load, cell_file)
    chosen["write_driver"] = column_sizing.write_driver_size(load, cell_file)
    wire = word_line_ff(extracted, folder(name) / "word_line")
    chosen["row_decoder"] = row_decoder_sizing.size(wire, sizes)
    target.write_text(library.sizes_text(chosen, f"{name} variant: {GENERATOR}"))

    column_frame, row_frame = floorplan.frames(sizes)
    return Figures(column_frame.width, row_frame.pitch, chosen["precharge"]["load_ff"],
                   chosen["write_driver"]["load_ff"], wire,
                   {corner: read_current_ua(sizes, corner) for corner in periphery.SLOW_CORNERS},
                   required_split_mv(chosen["sense_amp"]))


def committed_figures() -> Figures:
    """The same figures of the committed cell, from its own sizes files and extraction (make build)."""
    sizes = read_sizes()
    chosen = {module: periphery.read_sizes(module) for module in MODULES}
    extracted = periphery.EXTRACTED / "sram6t_cell.spice"
    if not extracted.is_file():
        raise RuntimeError(f"{extracted} is missing; run make build")
    column_frame, row_frame = floorplan.frames(sizes)
    return Figures(column_frame.width, row_frame.pitch, chosen["precharge"]["load_ff"],
                   chosen["write_driver"]["load_ff"], word_line_ff(extracted, folder("committed") / "word_line"),
                   {corner: read_current_ua(sizes, corner) for corner in periphery.SLOW_CORNERS},
                   required_split_mv(chosen["sense_amp"]))


# report

def changed_sizes(name: str) -> list[tuple[str, str, float, float]]:
    rows = []
    for module in MODULES:
        own, base = periphery.read_sizes(module, periphery_file(name)), periphery.read_sizes(module)
        rows += [(module, key, base[key], value) for key, value in own.items() if value != base.get(key)]
    return rows


def report(figures: dict[str, Figures], results: dict[str, dict], failed: list[str], command: str, commit: str) -> str:
    names = [rule.name for rule in RULES]
    lines = ["# Cell pitch variants", "",
             f"Made by `{command}` at commit {commit}. Each variant's sizes file names its rule on its first line. "
             "Every view of a variant is built under build/variants/NAME/ from its own sizes file and its own "
             "periphery sizes, and `signoff run build/variants/NAME/signoff.toml --only drc,lvs` judges every cell. "
             "The sign-off's other checks, the benches and the rows of the specification were not run on the variants.",
             "", "| variant | pd_w / pg_w / pu_w, L (um) | pitch (nm) | row height (nm) | rule |", "| --- | --- | --- | --- | --- |"]
    base = read_sizes()
    lines.append(f"| committed | {base.pd_w} / {base.pg_w} / {base.pu_w}, {base.pd_l} | {figures['committed'].pitch_nm} | "
                 f"{figures['committed'].height_nm} | make size |")
    for rule in RULES:
        s = read_sizes(sizes_file(rule.name))
        lines.append(f"| {rule.name} | {s.pd_w} / {s.pg_w} / {s.pu_w}, {s.pd_l} | {figures[rule.name].pitch_nm} | "
                     f"{figures[rule.name].height_nm} | {rule.says} |")

    lines += ["", "## drc and lvs", "", "| cell | " + " | ".join(f"{name} drc | {name} lvs" for name in names) + " |",
              "| --- |" + " --- | --- |" * len(names)]
    for cell in CELLS:
        lines.append(f"| {cell} | " + " | ".join(f"{results[name][cell]['drc']} | {results[name][cell]['lvs']}"
                                                 for name in names) + " |")

    lines += ["", "## Periphery sizes that follow the cell", "",
              "Bit line loads come from the column load run of `make periphery-size` on each cell's own extraction "
              f"at {column.SIZING_CORNER}. The word line load is the charge of 16 extracted cells on one word line "
              f"under {WORD_LINE_CURRENT_A * 1e6:g} uA at {row_decoder_sizing.SIZING_CORNER} (the decoder's "
              f"committed sizing takes {row_decoder_sizing.WORD_LINE_LOAD_FF:g} fF). Read current is the table current "
              "of the access device into the pull-down with the bit line at VDD. The required split is the pair's "
              "Pelgrom 3 sigma plus the sense margin, with a zero mean; it was not measured by the offset runs of "
              "`make periphery`. The time to the split is the restore load times the split over the smaller read current.",
              "", "| figure | " + " | ".join(["committed"] + names) + " |", "| --- |" + " --- |" * (len(names) + 1)]
    order = ["committed"] + names
    rows = [("bit line load, restore (fF)", lambda f: f"{f.restore_ff:.2f}"),
            ("bit line load, write (fF)", lambda f: f"{f.write_ff:.2f}")]
    rows += [("word line load (fF)", lambda f: f"{f.word_line_ff:.2f}")]
    rows += [(f"read current at {corner} (uA)", lambda f, corner=corner: f"{f.read_ua[corner]:.1f}")
             for corner in periphery.SLOW_CORNERS]
    rows += [("required split (mV)", lambda f: f"{f.split_mv:.1f}"), ("time to the split (ps)", lambda f: f"{f.split_ps():.0f}")]
    for label, shown in rows:
        lines.append(f"| {label} | " + " | ".join(shown(figures[name]) for name in order) + " |")

    lines += ["", "Periphery sizes that differ from data/periphery.toml (widths in um):", "",
              "| variant | cell | size | committed | variant |", "| --- | --- | --- | --- | --- |"]
    for name in names:
        lines += [f"| {name} | {module} | {key} | {old:g} | {new:g} |" for module, key, old, new in changed_sizes(name)]

    lines += ["", "## Result", ""]
    lines += [f"- failed: {line}" for line in failed] or ["Every variant lies at least "
                                                          f"{PITCH_STEP_NM} nm from the committed pitch and passes drc and lvs on every cell."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.variants")
    parser.add_argument("command", choices=["sizes", "run"])
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    if args.command == "sizes":
        for path in write_sizes():
            print(f"wrote {path}")
        return 0

    commit = optimise.commit()
    base_pitch = pitch_nm(read_sizes())
    figures, results, failed = {}, {}, []
    try:
        for rule in RULES:
            found = size_periphery(rule.name)
            if abs(found.pitch_nm - base_pitch) < PITCH_STEP_NM:
                failed.append(f"{rule.name}: pitch {found.pitch_nm} nm lies within {PITCH_STEP_NM} nm of {base_pitch}")
            results[rule.name] = signoff(rule.name, build(rule.name, periphery_file(rule.name)))
            figures[rule.name] = found
        figures["committed"] = committed_figures()
    except (RuntimeError, ValueError, periphery.PeripheryError, spicerun.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed += [f"{name} {cell} {check}: {status}" for name, cells in results.items()
               for cell, checks in cells.items() for check, status in checks.items() if status != "pass"]
    args.out.write_text(report(figures, results, failed, "make variants", commit))
    print(f"wrote {args.out}")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0
