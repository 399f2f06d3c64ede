"""The short March's current peaks under changes of the package model and of the maximum time step.

Every run is compared with the nominal one operation by operation. The pin current
behind the bypass must keep each peak within TOLERANCE of its nominal value. The
bond-wire peaks follow the tank of the bond wire and the bypass, so they are only
reported, as are the moves of a run at the finer step.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..sizing import spicerun
from . import march, march_records

TOLERANCE = 0.05
# a move of exactly 5 % can divide out a few units in the last place above 0.05, so the limit is
# widened by far less than the nine digits of the waveform resolve
ROUNDING = 1e-9
BYPASS_FF = (400.0, 500.0, 600.0)
BOND_NH = (0.8, 1.0, 1.2)
FINE_STEP = "5p"
FORM = "short"
FOLDER = march.ROOT / "build" / "march" / "package"
REPORT = march.ROOT / "reports" / "march_package.md"
COMMAND = "make march-package"


class PackageError(ValueError):
    pass


# comparison

def key(record: march_records.Record) -> tuple[int, int, str]:
    return record.element, record.address, record.operation


def describe(record) -> str:
    return f"{record.operation} of element {record.element} on row {record.address}"


@dataclass(frozen=True)
class Move:
    """Relative moves of one operation's peaks from the nominal run."""

    element: int
    address: int
    operation: str
    pin: float
    bond: float

    @property
    def within(self) -> bool:
        return abs(self.pin) <= TOLERANCE + ROUNDING

    @property
    def label(self) -> str:
        return f"{self.operation}, element {self.element}, row {self.address}"


@dataclass(frozen=True)
class Comparison:
    moves: tuple[Move, ...]
    pin: Move
    bond: Move

    @property
    def within(self) -> bool:
        return all(move.within for move in self.moves)


def relative(nominal: float, variant: float, name: str, record) -> float:
    if not (math.isfinite(nominal) and math.isfinite(variant)):
        raise PackageError(f"{describe(record)}: the {name} peak is not a finite number")
    if nominal <= 0:
        raise PackageError(f"{describe(record)}: the nominal {name} peak is {nominal:g} A, which gives no "
                           "relative move")
    return (variant - nominal) / nominal


def compare(nominal, variant) -> Comparison:
    """The moves of a variant's records from the nominal ones of the same March, matched by position."""
    nominal, variant = list(nominal), list(variant)
    if not nominal:
        raise PackageError("the nominal run holds no record")
    if len(nominal) != len(variant):
        raise PackageError(f"the nominal run holds {len(nominal)} records and the variant {len(variant)}")
    moves = []
    for index, (ours, theirs) in enumerate(zip(nominal, variant), 1):
        if key(ours) != key(theirs):
            raise PackageError(f"record {index} is {describe(ours)} in the nominal run and {describe(theirs)} "
                               "in the variant")
        moves.append(Move(*key(ours), relative(ours.pin_peak, theirs.pin_peak, "pin", ours),
                          relative(ours.bond_peak, theirs.bond_peak, "bond-wire", ours)))
    return Comparison(tuple(moves), max(moves, key=lambda move: abs(move.pin)),
                      max(moves, key=lambda move: abs(move.bond)))


# runs

def variants() -> list[march.Package]:
    nominal = (march.NOMINAL.bypass_ff, march.NOMINAL.bond_nh)
    return [dataclasses.replace(march.NOMINAL, bypass_ff=bypass, bond_nh=bond)
            for bypass in BYPASS_FF for bond in BOND_NH if (bypass, bond) != nominal]


def folder_name(package: march.Package) -> str:
    return f"bypass{package.bypass_ff:g}f_bond{package.bond_nh:g}n"


@dataclass(frozen=True)
class Job:
    folder: Path
    corner: str
    netlist: Path
    package: march.Package = march.NOMINAL
    step: str = march.STEP


def one_run(job: Job) -> march.Result:
    result = march.run(FORM, job.corner, job.folder, job.netlist, package=job.package, step=job.step)
    march_records.write_csv(result.records, job.folder / "records.csv")
    return result


def faults(runs: dict[str, march.Result]) -> list[str]:
    return [f"{name} ({result.read_errors} read errors, {result.end_mismatch_cells} cells off their word at the end)"
            for name, result in runs.items() if result.read_errors or result.end_mismatch_cells]


# report

def picoseconds(step: str) -> str:
    return f"{step.removesuffix('p')} ps"


def percent(move: float) -> str:
    return f"{100 * move:+.2f} %"


def report(command: str, commit: str, corner: str, sweep: list[tuple[march.Package, Comparison]],
           fine: Comparison, cpu_s: float, faulty: list[str]) -> str:
    nominal = march.NOMINAL
    inside = sum(comparison.within for _, comparison in sweep)
    lines = [
        "# March package sweep",
        "",
        f"Made by `{command}` at commit {commit}. The short March ran at {corner} on the reduced tile "
        f"netlist with the nominal package ({nominal.bond_ohm:g} ohm, {nominal.bond_nh:g} nH and "
        f"{nominal.bypass_ff:g} fF) and a {picoseconds(march.STEP)} maximum step, and again with each other "
        "pairing of the bypass and the bond wire below. Each run is compared with the nominal one operation by "
        f"operation. A variant is within when the pin-current peak of every operation lies within "
        f"{100 * TOLERANCE:g} % of its nominal value. The bond-wire peaks move with the tank of the bond wire "
        "and the bypass and are given for reference only.",
        "",
        "## Package",
        "",
        "| bypass (fF) | bond wire (nH) | largest pin-peak move | operation | largest bond-wire peak move | "
        "operation | result |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for package, comparison in sweep:
        lines.append(f"| {package.bypass_ff:.0f} | {package.bond_nh:.1f} | {percent(comparison.pin.pin)} | "
                     f"{comparison.pin.label} | {percent(comparison.bond.bond)} | {comparison.bond.label} | "
                     f"{'within' if comparison.within else 'OUTSIDE'} |")
    lines += ["", f"{inside} of {len(sweep)} variants keep every pin-current peak within "
                  f"{100 * TOLERANCE:g} % of nominal.", ""]

    lines += [
        "## Time step",
        "",
        f"The nominal run was repeated with a {picoseconds(FINE_STEP)} maximum step. Its moves are recorded and "
        "not judged.",
        "",
        "| maximum step | largest pin-peak move | operation | largest bond-wire peak move | operation |",
        "| --- | --- | --- | --- | --- |",
        f"| {picoseconds(FINE_STEP)} against {picoseconds(march.STEP)} | {percent(fine.pin.pin)} | "
        f"{fine.pin.label} | {percent(fine.bond.bond)} | {fine.bond.label} |",
        "",
        f"The nominal run took {cpu_s:.0f} CPU s of ngspice.",
    ]
    if faulty:
        lines += ["", f"These runs were not fault-free, which voids their comparison: {', '.join(faulty)}."]
    return "\n".join(lines) + "\n"


def revision() -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=march.ROOT, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or str(error)
        raise PackageError(f"git in {march.ROOT}: {detail.strip()}") from None
    return done.stdout.strip()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.march_package")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--command", default=COMMAND)
    args = parser.parse_args(argv)

    try:
        if args.jobs < 1:
            raise PackageError(f"-j {args.jobs}: at least one job is needed")
        if not march.NETLIST.is_file():
            raise PackageError(f"{march.NETLIST} is missing; make build writes it")
        commit = revision()

        # nominal, package variants and the fine step
        packages = variants()
        work = [Job(args.folder / "nominal", args.corner, march.NETLIST)]
        work += [Job(args.folder / folder_name(package), args.corner, march.NETLIST, package)
                 for package in packages]
        work.append(Job(args.folder / f"step_{FINE_STEP}", args.corner, march.NETLIST, step=FINE_STEP))
        results = spicerun.run_all(one_run, work, args.jobs)
        runs = {job.folder.name: result for job, result in zip(work, results)}

        nominal, fine = results[0], results[-1]
        sweep = [(package, compare(nominal.records, result.records))
                 for package, result in zip(packages, results[1:-1])]
        step = compare(nominal.records, fine.records)
        faulty = faults(runs)
        text = report(args.command, commit, args.corner, sweep, step, nominal.cpu_s, faulty)
    except (PackageError, march.MarchError, march_records.RecordError, spicerun.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    for package, comparison in sweep:
        print(f"{package.bypass_ff:.0f} fF, {package.bond_nh:.1f} nH: pin {percent(comparison.pin.pin)} "
              f"({comparison.pin.label}), {'within' if comparison.within else 'OUTSIDE'}")
    print(f"{picoseconds(FINE_STEP)} step: pin {percent(step.pin.pin)} ({step.pin.label}), "
          f"bond wire {percent(step.bond.bond)} ({step.bond.label})")
    for line in faulty:
        print(f"not fault-free: {line}")
    return 0 if all(comparison.within for _, comparison in sweep) and not faulty else 1
