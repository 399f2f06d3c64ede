"""The tile's write margin of the full and the reduced netlist at a finer sweep step.

The sign-off's write deck takes the bit line down 1 mV a microsecond in 5 us steps,
so its figure (the bit line at the first point at which the cell has flipped) lies on
a grid of about 5 mV, and two netlists whose flips are 1 mV apart can give figures
one step apart. This runs the same deck with 1 us steps on both netlists and writes
the comparison into a section of the reduction report.
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from ..sizing import spicerun
from . import reduction, tiledecks

STEP_US = 1
HEADING = f"## Write margin at {STEP_US} mV steps"
TIMEOUT_S = 7200


class WriteStepError(RuntimeError):
    pass


def deck_text(step_us: int = STEP_US) -> str:
    """The sign-off's write deck with its sweep step and its settled-state index set for step_us."""
    if step_us < 1 or tiledecks.SETTLE_US % step_us:
        raise WriteStepError(f"a step of {step_us} us does not divide the {tiledecks.SETTLE_US} us settling time")
    text = tiledecks.write().text()
    step = tiledecks.STEP
    text, found = re.subn(rf"(?m)^\.tran {step} {tiledecks.END} 0 {step}$",
                          f".tran {step_us}u {tiledecks.END} 0 {step_us}u", text)
    if found != 1:
        raise WriteStepError(f"the write deck has {found} .tran lines of a {step} step, not one")
    start = tiledecks.SETTLE_US // tiledecks.SWEEP_STEP_MV
    text, found = re.subn(rf"(?m)^let start = {start}$", f"let start = {tiledecks.SETTLE_US // step_us}", text)
    if found != 1:
        raise WriteStepError(f"the write deck has {found} 'let start = {start}' lines, not one")
    return tiledecks.flat_nodes(text)


def figures(log: str) -> dict[str, float]:
    """margin_mv and crossing_mv of one run; a run that voided itself fails."""
    if "void:" in log:
        raise WriteStepError("the write run voided itself: the tile did not start in its set state")
    try:
        return {name: spicerun.figure(log, name) for name in ("margin_mv", "crossing_mv")}
    except spicerun.SpiceError as error:
        raise WriteStepError(str(error)) from None


def one_run(job) -> dict[str, float]:
    netlist, corner, folder = job
    process, temp = spicerun.process_of(corner)
    log = spicerun.run_deck(deck_text(), folder, {reduction.CELL: netlist}, process=process, temp=temp,
                            timeout_s=TIMEOUT_S)
    return figures(log)


def section(rows: list[reduction.Row], crossings: dict[tuple[str, str], float], command: str, commit: str) -> str:
    lines = [HEADING, "",
             f"Made by `{command}` at commit {commit}. The sign-off's write deck with {STEP_US} us steps in place of "
             f"{tiledecks.SWEEP_STEP_MV} us, so its margin lies on a grid of about {STEP_US} mV, on both netlists. "
             "The interpolated crossing of Q and QB is given beside it.", "",
             "| corner | full | reduced | difference | tolerance | result | crossing, full | crossing, reduced |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.full:.2f} | {row.reduced:.2f} | {row.difference} | {row.tolerance} | "
                     f"{reduction.verdict(row)} | {crossings[(row.corner, 'full')]:.2f} | "
                     f"{crossings[(row.corner, 'reduced')]:.2f} |")
    inside = sum(row.passed for row in rows)
    lines += ["", f"{inside} of {len(rows)} write margins lie within their tolerance."]
    return "\n".join(lines) + "\n"


def replace_section(text: str, new: str) -> str:
    """The report with the section under HEADING replaced by new, or new added at the end."""
    parts = re.split(r"(?m)^(?=## )", text)
    kept = [part for part in parts if not part.startswith(HEADING + "\n")]
    if len(parts) - len(kept) > 1:
        raise WriteStepError(f"the report holds '{HEADING}' more than once")
    body = "".join(kept)
    return body.rstrip("\n") + "\n\n" + new


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.reduction_write")
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--full", type=Path, default=reduction.FULL)
    parser.add_argument("--reduced", type=Path, default=reduction.REDUCED)
    parser.add_argument("--folder", type=Path, default=reduction.FOLDER / "write_steps")
    parser.add_argument("--out", type=Path, default=reduction.REPORT)
    parser.add_argument("--command", default="make reduction-write")
    args = parser.parse_args(argv)

    for path in (args.full, args.reduced, args.out):
        if not path.is_file():
            raise WriteStepError(f"{path} is missing")
    sides = {"full": args.full, "reduced": args.reduced}
    work = [(netlist, corner, args.folder / f"{side}_{corner}")
            for corner in reduction.CORNERS for side, netlist in sides.items()]
    results = spicerun.run_all(one_run, work, args.jobs)
    found = {(corner, side): result for (corner, side), result in
             zip([(corner, side) for corner in reduction.CORNERS for side in sides], results)}
    rows = [reduction.absolute(corner, "write_margin", found[(corner, "full")]["margin_mv"],
                               found[(corner, "reduced")]["margin_mv"], reduction.MARGIN_TOLERANCE_MV)
            for corner in reduction.CORNERS]
    crossings = {key: value["crossing_mv"] for key, value in found.items()}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=reduction.ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    args.out.write_text(replace_section(args.out.read_text(), section(rows, crossings, args.command, commit)))
    print(f"wrote {args.out}")
    for row in rows:
        print(f"{row.corner}: full {row.full:.2f} mV, reduced {row.reduced:.2f} mV, {row.difference}, "
              f"{reduction.verdict(row)}")
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
