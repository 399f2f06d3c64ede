"""The iDDT bench of the sign-off, and the screen of a fault drawn into the layout.

The bench (python3 -m skysizer.iddt bench) runs on the tile netlist that the sign-off
gives. It runs the short March's operations on the row of the fixed fault list
(data/iddt_faults.toml) once fault-free and once with each fault applied to a copy
of the netlist, as parallel ngspice runs of one thread each, judges every faulted
run against the fault-free one with skysizer.benches.screen, and prints the
coverage of the dynamic-current screen (iDDT or IDDQ) over all faults and by class.

The layout screen (python3 -m skysizer.iddt layout) compares the tile netlist of a
tree with a fault drawn into it against the netlist that the same tree built before
the fault, on the short March's first row, and prints a fixed line when the screen
flags it.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..sizing import spicerun
from . import faults, march, march_description, march_records, screen

ROOT = march.ROOT
FAULTS = ROOT / "data" / "iddt_faults.toml"
FORM = "short"
STEP = march.STEP
FOLDER = ROOT / "build" / "screen"
GOLDEN = "fault_free"
ROW = re.compile(r"^x?r(\d+)c\d+[._]")
FLAGGED = "the screen flags {name}"


class IddtError(RuntimeError):
    pass


def site_rows(item: faults.Fault) -> set[int]:
    """The tile rows of the cells that a fault's site names (r0c3.PGL.d, xr0c10_q~xr0c10_qb)."""
    parts = re.split(r"[~>]", item.site)
    rows = set()
    for part in parts:
        match = ROW.match(part)
        if not match:
            raise IddtError(f"{item.name}: site {item.site} names no bitcell (rRcC.DEVICE or xrRcC_NODE)")
        rows.add(int(match[1]))
    return rows


def list_row(found: dict[str, faults.Fault]) -> int:
    """The one row that every fault of the list lies on; it must be a row of the short March."""
    rows = set()
    for item in found.values():
        rows |= site_rows(item)
    if len(rows) != 1:
        raise IddtError(f"the fault list spans rows {sorted(rows)}; the bench runs the operations of one row")
    row = rows.pop()
    if row not in march.load_addresses(FORM):
        raise IddtError(f"row {row} of the fault list is not a row of the {FORM} March")
    return row


# runs

@dataclass(frozen=True)
class Job:
    folder: Path
    netlist: Path
    corner: str
    row: int
    fault: faults.Fault | None = None


def one_run(job: Job) -> Path:
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = job.netlist
    if job.fault is not None:
        netlist = faults.apply_file(job.netlist, job.fault, folder / "faulted.spice")
    return march_run(folder, netlist, job.corner, job.row, faulted=job.fault is not None)


def march_run(folder: Path, netlist: Path, corner: str, row: int, faulted: bool) -> Path:
    result = march.run(FORM, corner, folder, netlist, step=STEP, addresses=(row,), faulted=faulted)
    records = march_records.write_csv(result.records, folder / screen.RECORDS)
    timing = march.TIMINGS[march.CYCLE]
    description = march_description.describe(netlist, records, corner, STEP, FORM, "alternating", (row,),
                                             (0, len(result.records)), march.CYCLE, timing, march.NOMINAL,
                                             len(result.records))
    march_description.write(description, folder / march_description.NAME)
    return folder


def workers(count: int) -> int:
    return max(1, min(count, len(os.sched_getaffinity(0))))


# coverage

@dataclass(frozen=True)
class Coverage:
    verdicts: tuple[tuple[str, screen.Verdict], ...]

    @staticmethod
    def screened(verdict: screen.Verdict) -> bool:
        return verdict.iddt or verdict.iddq

    def percent(self, kind: str | None = None) -> float:
        chosen = [verdict for name, verdict in self.verdicts if kind is None or name == kind]
        if not chosen:
            raise IddtError(f"no fault of class {kind} was run")
        return 100.0 * sum(self.screened(verdict) for verdict in chosen) / len(chosen)

    def figures(self) -> dict[str, float]:
        found = {"coverage_pct": self.percent()}
        for kind in faults.CLASSES:
            if any(name == kind for name, _ in self.verdicts):
                found[f"coverage_{kind}_pct"] = self.percent(kind)
        found["voltage_detected"] = sum(verdict.voltage for _, verdict in self.verdicts)
        found["faults_run"] = len(self.verdicts)
        return found


def bench(folder: Path, netlist: Path, corner: str, fault_list: Path = FAULTS) -> tuple[Coverage, list[str]]:
    found = faults.load(fault_list)
    row = list_row(found)
    folder = Path(folder)
    jobs = [Job(folder / GOLDEN, netlist, corner, row)]
    jobs += [Job(folder / name, netlist, corner, row, item) for name, item in found.items()]
    spicerun.run_all(one_run, jobs, workers(len(jobs)))
    golden = screen.load_run(folder / GOLDEN)
    verdicts, lines = [], []
    for name, item in found.items():
        verdict = screen.judge(golden, screen.load_run(folder / name))
        verdicts.append((item.kind, verdict))
        lines.append(f"* {item.kind} {verdict.line()}")
    return Coverage(tuple(verdicts)), lines


# fault drawn into the layout

def mark_layout_fault(netlist: Path, reference: Path, name: str, target: Path) -> Path:
    """A copy of a faulted tree's netlist whose head names the fault and the fault-free netlist's digest."""
    netlist, reference, target = Path(netlist), Path(reference), Path(target)
    base = march_description.digest(reference)
    text = netlist.read_bytes().decode()
    if march_description.FAULT_MARK in text:
        raise IddtError(f"{netlist} already names a fault")
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not heads:
        raise IddtError(f"{netlist} holds no .subckt")
    newline = "\r\n" if lines[0].endswith("\r\n") else "\n"
    lines.insert(heads[0], f"{march_description.FAULT_MARK}{name} (drawn in the layout) on base sha256 {base}{newline}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes("".join(lines).encode())
    return target


def layout_screen(folder: Path, name: str, reference: Path, netlist: Path, corner: str) -> screen.Verdict:
    if not faults.NAME.match(name):
        raise IddtError(f"fault name {name!r} must be letters, digits and underscores")
    for path in (reference, netlist):
        if not Path(path).is_file():
            raise IddtError(f"{path} is missing")
    row = march.load_addresses(FORM)[0]
    folder = Path(folder)
    for path in (reference, netlist):
        if folder.resolve() in Path(path).resolve().parents:
            raise IddtError(f"{path} lies in the run folder {folder}, which each run empties")
    if folder.exists():
        shutil.rmtree(folder)
    (folder / name).mkdir(parents=True)
    (folder / GOLDEN).mkdir(parents=True)
    marked = mark_layout_fault(netlist, reference, name, folder / name / "faulted.spice")
    jobs = [(folder / GOLDEN, Path(reference), False), (folder / name, marked, True)]
    spicerun.run_all(_layout_run, [(path, net, corner, row, faulted) for path, net, faulted in jobs],
                     workers(len(jobs)))
    return screen.judge(screen.load_run(folder / GOLDEN), screen.load_run(folder / name))


def _layout_run(job) -> Path:
    folder, netlist, corner, row, faulted = job
    return march_run(folder, netlist, corner, row, faulted)


# commands

def bench_main() -> int:
    try:
        folder, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"error: {missing} is not set; the sign-off sets it", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        coverage, lines = bench(Path(folder), Path(netlist), corner)
    except (IddtError, faults.FaultError, march.MarchError, march_records.RecordError, screen.ScreenError,
            march_description.DescriptionError, spicerun.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in coverage.figures().items():
        print(f"{name} = {value:g}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"workers = {workers(1 + len(coverage.verdicts))}")
    return 0


def layout_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.iddt layout")
    parser.add_argument("--name", required=True, help="the fault drawn into this tree")
    parser.add_argument("--reference", type=Path, required=True, help="the tile netlist built before the fault")
    parser.add_argument("--netlist", type=Path, default=march.NETLIST)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=FOLDER / "layout")
    args = parser.parse_args(argv)
    try:
        verdict = layout_screen(args.out, args.name, args.reference, args.netlist, args.corner)
    except (IddtError, march.MarchError, march_records.RecordError, screen.ScreenError,
            march_description.DescriptionError, spicerun.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(verdict.line())
    if Coverage.screened(verdict):
        print(FLAGGED.format(name=args.name))
        return 1
    print(f"the screen does not flag {args.name}")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["bench"] and len(argv) == 1:
        return bench_main()
    if argv[:1] == ["layout"]:
        return layout_main(argv[1:])
    print("usage: python3 -m skysizer.iddt bench | layout --name NAME --reference NETLIST [--netlist NETLIST]",
          file=sys.stderr)
    return 2
