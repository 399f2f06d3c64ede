"""make crossings: each block's shortest bench at every crossing of signoff/crossings.toml, in one
process pool, through signoff sim with one run folder a task and one ngspice thread a run."""

from __future__ import annotations

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..sizing import agreement, cell_sizes, cellmodel, spicerun, tables
from . import crossings, crossings_report, march, march_package, march_records

FOLDER = crossings.ROOT / "build" / "crossings"
REPORT = crossings.ROOT / "reports" / "crossings.md"
COMMAND = "make crossings"
BUDGET_HOURS = 6.0
# CPU s a run, from the sign-off's logs at ss_m40 and ff_125 and the March's 291 s at a 50 ps step,
# with about 5 s of extraction and set-up that each signoff sim adds
COST_S = {
    "cell_butterfly": 8,
    "cell_write": 6,
    "column_precharge": 12,
    "column_write": 15,
    "sense_resolve": 16,
    "sense_hold": 12,
    "decoder_timing": 110,
    "standby": 110,
    "butterfly": 170,
    "write": 60,
    "march": 300,
}
SPLIT_FIGURE = "read_snm_mv"


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Task:
    bench: str
    corner: str
    schematic: bool = False

    def folder(self, root: Path) -> Path:
        return Path(root) / "runs" / (self.bench + ("_schematic" if self.schematic else "")) / self.corner

    def command(self, root: Path, config: Path) -> list[str]:
        line = ["signoff", "sim", str(config), self.bench, "--corner", self.corner, "--samples", "0", "-j", "1",
                "--out", str(self.folder(root))]
        return line + ["--schematic"] * self.schematic


def plan(found: list[crossings.Crossing], references: dict[str, crossings.Crossing]) -> list[Task]:
    """Every bench at every crossing, the March at the specification corner of each package crossing,
    and the bitcell's butterfly on its schematic at each split-supply crossing."""
    tasks = [Task(bench, crossing.name) for crossing in found for bench in crossing.benches()]
    for crossing in found:
        if crossing.package:
            reference = reference_of(crossing, references)
            if Task(crossings.PACKAGE_BENCH, reference.name) not in tasks:
                tasks.append(Task(crossings.PACKAGE_BENCH, reference.name))
    tasks += [Task("cell_butterfly", crossing.name, schematic=True) for crossing in found
              if crossing.vdd_cell != crossing.vdd]
    return tasks


def reference_of(crossing: crossings.Crossing, references: dict[str, crossings.Crossing]) -> crossings.Crossing:
    same = [corner for corner in references.values()
            if (corner.process, corner.temp, corner.vdd) == (crossing.process, crossing.temp, crossing.vdd)]
    if len(same) != 1:
        raise RunError(f"{crossing.name}: {len(same)} specification corners at {crossing.process}, "
                       f"{crossing.temp:g} C and {crossing.vdd:g} V, where one is needed")
    return same[0]


def estimate_hours(tasks: list[Task]) -> float:
    return sum(COST_S[task.bench] for task in tasks) / 3600


# one run

def record_path(task: Task, root: Path) -> Path:
    return task.folder(root).with_suffix(".json")


def finished(task: Task, root: Path) -> bool:
    path = record_path(task, root)
    if not path.is_file():
        return False
    try:
        return "returncode" in json.loads(path.read_text())
    except json.JSONDecodeError:
        return False


def run_task(job: tuple[Task, Path, Path]) -> dict:
    task, root, config = job
    folder = task.folder(root)
    folder.parent.mkdir(parents=True, exist_ok=True)
    record_path(task, root).unlink(missing_ok=True)
    environment = os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "OMP_NUM_THREADS": "1"}
    before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    done = subprocess.run(task.command(root, config), cwd=crossings.ROOT, env=environment, capture_output=True,
                          text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder.with_suffix(".log").write_text(done.stdout + done.stderr)
    record = {"command": " ".join(task.command(root, config)), "returncode": done.returncode,
              "cpu_s": round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1),
              "wall_s": round(time.monotonic() - start, 1)}
    record_path(task, root).write_text(json.dumps(record, indent=1) + "\n")
    return record


def values_of(task: Task, root: Path) -> dict | None:
    """The run's figures, or None for a run that left none to read."""
    try:
        return crossings.read_values(task.folder(root) / "spec" / "values.csv")
    except crossings.CrossingError:
        return None


def records_of(task: Task, root: Path, vdd: float) -> list[march_records.Record]:
    """Per-operation records of a March run from the waveform that the sign-off's deck writes."""
    rows = march.load_addresses("short")
    timing = march.TIMINGS[march.CYCLE]
    windows = march.windows(march.sequence(rows), timing)
    path = task.folder(root) / "spec" / task.bench / task.corner / march.WAVEFORM
    return march_records.records(path, windows, vdd / 2)


# package crossings

@dataclass(frozen=True)
class PackageCase:
    crossing: crossings.Crossing
    reference: str
    read_errors: int
    peaks_ua: dict
    comparison: march_package.Comparison | None
    problem: str = ""


def peaks_by_operation(found: list[march_records.Record]) -> dict[str, float]:
    peaks: dict[str, float] = {}
    for record in found:
        peaks[record.operation] = max(peaks.get(record.operation, 0.0), record.pin_peak * 1e6)
    return peaks


def package_cases(found: list[crossings.Crossing], references: dict, root: Path) -> list[PackageCase]:
    result = []
    for crossing in (crossing for crossing in found if crossing.package):
        reference = reference_of(crossing, references)
        try:
            ours = records_of(Task(crossings.PACKAGE_BENCH, crossing.name), root, crossing.vdd)
            theirs = records_of(Task(crossings.PACKAGE_BENCH, reference.name), root, reference.vdd)
            comparison = march_package.compare(theirs, ours)
            result.append(PackageCase(crossing, reference.name, sum(record.read_error for record in ours),
                                      peaks_by_operation(ours), comparison))
        except (march_records.RecordError, march_package.PackageError, march.MarchError) as error:
            result.append(PackageCase(crossing, reference.name, -1, {}, None, str(error)))
    return result


# split supply against the table model

@dataclass(frozen=True)
class SplitCase:
    crossing: crossings.Crossing
    spice_mv: float | None
    model_mv: float
    swapped_mv: float

    @property
    def problem(self) -> str:
        if self.spice_mv is None:
            return f"{self.crossing.name}: the schematic run gave no read SNM"
        tolerance = {SPLIT_FIGURE: agreement.MARGIN_LIMIT_MV}
        if agreement.disagreements({SPLIT_FIGURE: self.model_mv}, {SPLIT_FIGURE: self.spice_mv}, absolute=tolerance):
            return (f"{self.crossing.name}: the table model gives {self.model_mv:.1f} mV against "
                    f"{self.spice_mv:.1f} mV on the schematic")
        if not agreement.disagreements({SPLIT_FIGURE: self.swapped_mv}, {SPLIT_FIGURE: self.spice_mv},
                                       absolute=tolerance):
            return (f"{self.crossing.name}: the model with VDD and VDD_CELL exchanged gives {self.swapped_mv:.1f} mV, "
                    f"within {agreement.MARGIN_LIMIT_MV:g} mV of the schematic, so the comparison cannot tell them apart")
        return ""


def table_corner(crossing: crossings.Crossing) -> str:
    for corner in tables.all_corners():
        if (corner.process, corner.temp) == (crossing.process, crossing.temp):
            return corner.name
    raise RunError(f"{crossing.name}: no table corner at {crossing.process} and {crossing.temp:g} C")


def model_read_snm(sizes, crossing: crossings.Crossing, swapped: bool = False) -> float:
    cell_supply, lines = crossing.vdd_cell, crossing.vdd
    if swapped:
        cell_supply, lines = lines, cell_supply
    cell = cellmodel.cell(sizes, table_corner(crossing), vdd=cell_supply, lines=lines)
    return cellmodel.butterfly(cell, read=True).snm * 1e3


def split_cases(found: list[crossings.Crossing], root: Path, sizes=None) -> list[SplitCase]:
    sizes = sizes or cell_sizes.read_sizes()
    result = []
    for crossing in (crossing for crossing in found if crossing.vdd_cell != crossing.vdd):
        values = values_of(Task("cell_butterfly", crossing.name, schematic=True), root) or {}
        spice = [value for where, value in values.get("cell_read_snm", []) if where.split()[0] == crossing.name]
        result.append(SplitCase(crossing, spice[0] if len(spice) == 1 else None, model_read_snm(sizes, crossing),
                                model_read_snm(sizes, crossing, swapped=True)))
    return result


# target

def revision() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=crossings.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"git rev-parse: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=crossings.ROOT,
                             capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with changes not yet committed" if changed else "")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.crossings")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--config", type=Path, default=crossings.CONFIG)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--command", default=COMMAND)
    parser.add_argument("--budget-hours", type=float, default=BUDGET_HOURS)
    parser.add_argument("--fresh", action="store_true", help="run every task again, not only those without a record")
    parser.add_argument("--report-only", action="store_true", help="judge and report the runs there are, run none")
    parser.add_argument("--note", default="", help="a sentence on how the runs were made, for the report")
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise RunError(f"-j {args.jobs}: at least one job is needed")
        found = crossings.load_crossings(args.config)
        rows = crossings.load_rows(args.config)
        listed = crossings.load_listed()
        references = crossings.reference_corners(args.config)
        tasks = plan(found, references)
        hours = estimate_hours(tasks)
        print(f"{len(tasks)} runs at {len(found)} crossings, about {hours:.2f} core hours "
              f"({hours / min(args.jobs, len(tasks)):.2f} h on {args.jobs} cores)", flush=True)
        if hours > args.budget_hours:
            raise RunError(f"about {hours:.2f} core hours is above the budget of {args.budget_hours:g}")
        commit = revision()

        # runs without a record first; a record stays until --fresh
        if not args.report_only:
            # the cheap benches first, so a deck that fails shows early
            todo = sorted((task for task in tasks if args.fresh or not finished(task, args.folder)),
                          key=lambda task: COST_S[task.bench])
            print(f"{len(todo)} to run, {len(tasks) - len(todo)} kept from earlier runs", flush=True)
            spicerun.run_all(run_task, [(task, args.folder, args.config) for task in todo], args.jobs)

        values = {(task.bench, task.corner): values_of(task, args.folder) for task in tasks if not task.schematic}
        judged = crossings.cases(rows, found, values, listed)
        problems = crossings.failures(judged, listed)
        package = package_cases(found, references, args.folder)
        problems += [f"{case.crossing.name}: {case.problem}" for case in package if case.problem]
        split = split_cases(found, args.folder)
        problems += [case.problem for case in split if case.problem]
        costs = {task: json.loads(record_path(task, args.folder).read_text())
                 for task in tasks if finished(task, args.folder)}
        text = crossings_report.report(args.command, commit, args.config, found, rows, judged, package, split,
                                       tasks, costs, args.jobs, existing=args.out,
                                       note=args.note)
    except (RunError, crossings.CrossingError, cellmodel.ModelError, tables.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    for case in judged:
        if case.status.startswith("missed"):
            print(f"{case.status}: {case.row.name} at {case.crossing}: {case.value:g} {case.row.unit} "
                  f"({case.row.limit()})")
    for line in problems:
        print(f"FAIL {line}")
    return 1 if problems else 0
