"""The full March on the reduced tile at every corner with both data backgrounds, in slices run side by side.

Each slice starts from the array state that the March leaves before it and counts
the cells that do not hold the state that it leaves at the slice's end, which is
where the next slice starts. A slice whose folder holds the summary of a run of the
same deck is taken from it, so a stopped run resumes.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..sizing import spicerun
from . import march, march_records

CORNERS = ("tt", "ff_m40", "ff_125", "ss_m40", "ss_125")
SLICE_OPERATIONS = 40
FOLDER = march.FOLDER / "full"
REPORT = march.ROOT / "reports" / "march.md"
SUMMARY = "summary.json"


class FullMarchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    corner: str
    kind: str
    first: int
    stop: int
    folder: Path
    netlist: Path
    cycle: str


def jobs(folder: Path, netlist: Path, cycle: str, corners=CORNERS, kinds=march.BACKGROUNDS) -> list[Job]:
    operations = march.sequence(march.load_addresses("full"))
    return [Job(corner, kind, first, stop, Path(folder) / kind / corner / f"{first + 1:03d}_{stop:03d}", Path(netlist),
                cycle)
            for kind in kinds for corner in corners for first, stop in march.slices(operations, SLICE_OPERATIONS)]


def deck_digest(job: Job) -> str:
    text = march.deck_text("full", timing=march.TIMINGS[job.cycle], kind=job.kind, part=(job.first, job.stop))
    netlist = hashlib.sha256(job.netlist.read_bytes()).hexdigest()
    return hashlib.sha256((text + job.corner + netlist).encode()).hexdigest()[:16]


def run_job(job: Job) -> dict:
    digest = deck_digest(job)
    summary = job.folder / SUMMARY
    if summary.is_file():
        kept = json.loads(summary.read_text())
        if kept.get("digest") == digest:
            return kept
    result = march.run("full", job.corner, job.folder, job.netlist, march.TIMINGS[job.cycle], kind=job.kind,
                       part=(job.first, job.stop))
    march_records.write_csv(result.records, job.folder / "records.csv")
    found = {"digest": digest, "corner": job.corner, "kind": job.kind, "first": job.first, "stop": job.stop,
             "read_errors": result.read_errors, "split_min_mv": result.split_min_mv,
             "end_mismatch_cells": result.end_mismatch_cells, "cpu_s": result.cpu_s,
             "records": [[record.operation, record.pin_peak, record.bond_peak, record.quiescent]
                         for record in result.records]}
    summary.write_text(json.dumps(found))
    return found


def _guarded(job: Job):
    """A slice's summary, or the error that stopped it, so one failed slice does not hide the others."""
    try:
        return run_job(job)
    except (march.MarchError, march_records.RecordError, spicerun.SpiceError) as error:
        return {"corner": job.corner, "kind": job.kind, "first": job.first, "stop": job.stop, "error": str(error)}


# report

def ranges(summaries: list[dict]) -> dict[str, tuple[float, float, float, float]]:
    """operation -> (lowest pin peak, highest pin peak, highest bond-wire peak, highest quiescent) in uA."""
    found: dict[str, list[list[float]]] = {}
    for summary in summaries:
        for operation, pin, bond, quiescent in summary["records"]:
            found.setdefault(operation, []).append([pin, bond, quiescent])
    return {operation: (1e6 * min(value[0] for value in values), 1e6 * max(value[0] for value in values),
                        1e6 * max(value[1] for value in values), 1e6 * max(value[2] for value in values))
            for operation, values in sorted(found.items())}


def report(summaries: list[dict], cycle: str, command: str, commit: str) -> tuple[str, bool]:
    timing = march.TIMINGS[cycle]
    failed = [summary for summary in summaries if "error" in summary]
    groups: dict[tuple[str, str], list[dict]] = {}
    for summary in summaries:
        groups.setdefault((summary["kind"], summary["corner"]), []).append(summary)
    lines = ["# Full March on the reduced tile", "",
             f"Made by `{command}` at commit {commit}.", "",
             f"The 192 operations of the March on all 16 rows at a {timing.cycle:g} ns cycle, with the package model "
             f"on VDD_CELL, in slices of at most {SLICE_OPERATIONS} operations that start from the March's own array "
             "state. A slice's end mismatch counts the cells that do not hold, at least 0.9 VDD_CELL apart, the state "
             "from which the next slice starts. The split is the smallest bit line split at SAE's half-supply "
             "crossing over every column and read, positive toward the expected bit.", "",
             "| background | corner | slices | read errors | end mismatch | smallest split (mV) | CPU s |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    clean = not failed
    for (kind, corner), members in groups.items():
        done = [member for member in members if "error" not in member]
        if len(done) != len(members):
            lines.append(f"| {kind} | {corner} | {len(done)} of {len(members)} ran | - | - | - | - |")
            continue
        errors = sum(member["read_errors"] for member in done)
        mismatch = sum(member["end_mismatch_cells"] for member in done)
        clean = clean and errors == 0 and mismatch == 0
        lines.append(f"| {kind} | {corner} | {len(done)} | {errors} | {mismatch} | "
                     f"{min(member['split_min_mv'] for member in done):.1f} | "
                     f"{sum(member['cpu_s'] for member in done):.0f} |")
    lines += ["", "Pin-current and bond-wire peaks and quiescent current by operation, over every corner and "
              "background (uA):", "",
              "| operation | lowest pin peak | highest pin peak | highest bond-wire peak | highest quiescent |",
              "| --- | --- | --- | --- | --- |"]
    for operation, (low, high, bond, quiescent) in ranges([s for s in summaries if "error" not in s]).items():
        lines.append(f"| {operation} | {low:.1f} | {high:.1f} | {bond:.1f} | {quiescent:.2f} |")
    if failed:
        lines += ["", "Slices that did not run:", ""]
        lines += [f"- {s['kind']} {s['corner']} operations {s['first'] + 1} to {s['stop']}: {s['error']}"
                  for s in failed]
    return "\n".join(lines) + "\n", clean


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.march_full")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--cycle", choices=sorted(march.TIMINGS), default=march.CYCLE)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="all corners unless given")
    parser.add_argument("--background", action="append", choices=march.BACKGROUNDS)
    parser.add_argument("--netlist", type=Path, default=march.NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--command", default="make march")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        raise FullMarchError(f"{args.netlist} is missing; make build writes it")
    work = jobs(args.folder, args.netlist, args.cycle, tuple(args.corner or CORNERS),
                tuple(args.background or march.BACKGROUNDS))
    simulated = sum(march.stop_of(job.stop - job.first, march.TIMINGS[args.cycle]) for job in work)
    print(f"{len(work)} runs, {simulated:.0f} simulated ns; about {6 * simulated / 3600:.1f} core-hours at 6 CPU s "
          f"a simulated ns on the reduced netlist, {args.jobs} at a time", flush=True)
    summaries = spicerun.run_all(_guarded, work, args.jobs)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=march.ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    text, clean = report(summaries, args.cycle, args.command, commit)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
