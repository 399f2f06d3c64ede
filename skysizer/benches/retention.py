"""Data retention voltage of the 16x16 tile: the lowest VDD_CELL at which cell r7c7 keeps HOLD_MV of
hold SNM in both states, found by bisection in one ngspice session."""

from __future__ import annotations

import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from ..sizing import snm, spicerun
from . import tiledecks

INSTANCE = "xdut"
CELL_SOURCE = "vcell"
HOLD_MV = 10
LIMIT_MV = 600
LOW_MV = 100
# trials lie on the sweep grid, so every sweep ends exactly on VDD_CELL
GRID_MV = tiledecks.STEP_MV
# two sweep steps: one evaluation took one to six minutes on the extracted tile, and 20 mV
# brings a search from 100 to 600 mV down to seven of them
RESOLUTION_MV = 20
# Stored levels sag near the retention voltage (at tt the other cells were 0.8 to 0.9 of VDD_CELL
# apart at 100 mV and 0.5 to 0.7 at 80 mV), so a cell counts as set from half its supply. A cell
# solved at its trip point has its nodes together.
CELL_GAP = 0.5
# Below 300 mV a 10 mV step is a tenth of the curve: at tt and 100 mV a single cell's
# hold SNM read 11.8 mV from 1 mV steps and 9.4 mV from 20 mV steps, either side of
# the 10 mV criterion, so the sweeps there take 2 mV steps.
FINE_BELOW_MV = 300
FINE_STEP_MV = 2


def step_mv(vcell_mv: int) -> int:
    return FINE_STEP_MV if vcell_mv <= FINE_BELOW_MV else tiledecks.STEP_MV
# a safety limit on one batch of commands; no figure depends on it
BATCH_TIMEOUT_S = 1800
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters|is not a valid|"
                    r"timestep too small")
SIDES = {"forward": ("q", "qb"), "reverse": ("qb", "q")}


class RetentionError(RuntimeError):
    pass


# search

@dataclass
class Search:
    evaluations: list[tuple[int, float]] = field(default_factory=list)
    holding_mv: int | None = None
    failing_mv: int | None = None

    def snm_at(self, vcell_mv: int) -> float:
        return dict(self.evaluations)[vcell_mv]


def search(evaluate: Callable[[int], float], vdd_mv: int, low_mv: int = LOW_MV, limit_mv: int = LIMIT_MV,
           resolution_mv: int = RESOLUTION_MV, grid_mv: int = GRID_MV) -> Search:
    """Bisection on VDD_CELL in mV; evaluate gives the hold SNM in mV and raises where it cannot."""
    for name, value in (("vdd", vdd_mv), ("low end", low_mv), ("limit", limit_mv)):
        if value % grid_mv:
            raise RetentionError(f"the {name} {value} mV is off the {grid_mv} mV grid of the sweep")
    if not 0 < low_mv < limit_mv <= vdd_mv:
        raise RetentionError(f"no search with a low end of {low_mv} mV, a limit of {limit_mv} mV and VDD {vdd_mv} mV")
    if resolution_mv < grid_mv:
        raise RetentionError(f"a resolution of {resolution_mv} mV is finer than the {grid_mv} mV grid")

    found = Search()

    def holds(vcell_mv):
        value = evaluate(vcell_mv)
        found.evaluations.append((vcell_mv, value))
        return value >= HOLD_MV

    # bracket
    if holds(limit_mv):
        if holds(low_mv):
            found.holding_mv = low_mv
            return found
        lower, upper = low_mv, limit_mv
    elif holds(vdd_mv):
        lower, upper = limit_mv, vdd_mv
    else:
        raise RetentionError(f"cell r{tiledecks.INNER[0]}c{tiledecks.INNER[1]} holds less than {HOLD_MV} mV "
                             f"even at VDD_CELL = VDD ({vdd_mv} mV)")

    # bisection
    while upper - lower > resolution_mv:
        middle = lower + round((upper - lower) / 2 / grid_mv) * grid_mv
        if holds(middle):
            upper = middle
        else:
            lower = middle
    found.holding_mv, found.failing_mv = upper, lower
    return found


# deck and its commands

def deck_text(header: Path, netlist: Path) -> str:
    row, column = tiledecks.INNER
    lines = [f"sram6t_16x16 hold butterfly of cell r{row}c{column} on a VDD_CELL that the search alters",
             f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"',
             ".options klu",
             "* a sweep point just past the release took more than the default 50 iterations at 100 mV",
             "* (ss_m40), and the gmin stepping that ngspice then fell back on left every other cell at",
             "* its trip point",
             ".options itl2=200",
             "* no rshunt: at 100 mV a 1 gohm shunt takes as much current as a subthreshold pull-up",
             "* supplies, and with it every cell of the tile lost its state at 200 mV (tt)",
             *tiledecks.hold_body(CELL_SOURCE, INSTANCE), ".end"]
    return tiledecks.flat_nodes("\n".join(lines) + "\n", INSTANCE)


def curve_path(folder: Path, side: str, vcell_mv: int) -> Path:
    return Path(folder) / f"hold_{side}_{vcell_mv}mv.txt"


def evaluation_commands(folder: Path, vcell_mv: int) -> list[str]:
    volts = f"{vcell_mv / 1000:g}"
    pattern = tiledecks.Pattern("checker")
    skip = (tiledecks.INNER,)
    commands = [f"alter {CELL_SOURCE} dc = {volts}"]
    for side, (forced, read) in SIDES.items():
        commands += [f"alter rforce_{forced} = {tiledecks.SHUT}", f"alter rforce_{read} = {tiledecks.OPEN}",
                     f"dc vs -{tiledecks.RELEASE_MV}m {volts} {step_mv(vcell_mv)}m",
                     f"let start = {tiledecks.RELEASE_MV // step_mv(vcell_mv)}",
                     *tiledecks.unset_count(INSTANCE, "q", "vdd_cell", "vdd", skip=skip, cell_gap=CELL_GAP),
                     *tiledecks.flipped_count(INSTANCE, "q", pattern, skip=skip),
                     f"echo state {side} $&unset_cells $&flipped_cells",
                     f"wrdata {curve_path(folder, side, vcell_mv).name} "
                     f"v({tiledecks.cell_node(INSTANCE, *tiledecks.INNER, read)})",
                     "destroy all"]
    return [tiledecks.flat_nodes(command, INSTANCE) for command in commands]


# results of one evaluation

def state_counts(output: list[str], vcell_mv: int) -> int:
    """Unset and flipped cells and latches of both sweeps, each sweep reporting exactly once."""
    total = 0
    for side in SIDES:
        found = [line.split()[2:] for line in output if line.split()[:2] == ["state", side]]
        if len(found) != 1 or len(found[0]) != 2:
            raise RetentionError(f"the {side} sweep at {vcell_mv} mV reported its state {len(found)} times")
        try:
            total += sum(int(float(value)) for value in found[0])
        except ValueError:
            raise RetentionError(f"the {side} sweep at {vcell_mv} mV reported {' '.join(found[0])!r}") from None
    return total


def hold_snm_mv(folder: Path, vcell_mv: int) -> float:
    """The smaller lobe in mV, 0 where the curves no longer enclose two lobes."""
    volts = vcell_mv / 1000
    forward, reverse = (snm.read_curve(curve_path(folder, side, vcell_mv), volts, release=True,
                                       max_step=step_mv(vcell_mv) / 1000) for side in SIDES)
    try:
        return snm.lobes(forward, reverse).snm * 1e3
    except snm.NoLobes:
        return 0.0


def judge(value_mv: float, lost: int, vcell_mv: int) -> float:
    """The hold SNM, once the other cells' states agree with it.

    The other cells have the inner cell's layout, so where it holds they must hold too, and a lost
    one means the sweep left the state it was set in. Where the inner cell already holds less than
    HOLD_MV, lost neighbours only confirm that the tile does not hold.
    """
    if lost and value_mv >= HOLD_MV:
        raise RetentionError(f"at {vcell_mv} mV cell r{tiledecks.INNER[0]}c{tiledecks.INNER[1]} holds {value_mv:.2f} mV "
                             f"but {lost} other cells or latches are unset or flipped, so the sweeps are void")
    return value_mv


# ngspice session

class Session:
    """ngspice in pipe mode with the tile loaded once, fed a batch of commands at a time."""

    def __init__(self, folder: Path, deck: Path):
        for tool in ("ngspice", "stdbuf"):
            if not shutil.which(tool):
                raise RetentionError(f"{tool} is not on PATH")
        self.folder = Path(folder)
        self.batches = 0
        self.lines: queue.Queue = queue.Queue()
        self.log = open(self.folder / "ngspice.log", "w")
        environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2"}
        if "SPICE_USERINIT_DIR" not in environment:
            try:
                spicerun.write_spiceinit(self.folder)
            except spicerun.SpiceError as error:
                raise RetentionError(str(error)) from None
        # stdbuf keeps ngspice from holding back its answers in a full pipe buffer
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", Path(deck).name], cwd=self.folder,
                                        env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()

    def _read(self):
        for line in self.process.stdout:
            self.log.write(line)
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def batch(self, commands: list[str]) -> list[str]:
        self.batches += 1
        marker = f"batch-{self.batches}-done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RetentionError("ngspice has stopped; see ngspice.log") from None
        output = []
        deadline = time.monotonic() + BATCH_TIMEOUT_S
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise RetentionError(f"ngspice ran past {BATCH_TIMEOUT_S} s on one batch; see ngspice.log") from None
            if line is None:
                raise RetentionError("ngspice stopped in the middle of a batch; see ngspice.log")
            if line.strip() == marker:
                break
            output.append(line)
        errors = [line.strip() for line in output if ERRORS.search(line)]
        if errors:
            raise RetentionError(f"ngspice: {errors[0]}; see ngspice.log")
        return output

    def evaluate(self, vcell_mv: int) -> float:
        for side in SIDES:
            curve_path(self.folder, side, vcell_mv).unlink(missing_ok=True)
        started = time.monotonic()
        output = self.batch(evaluation_commands(self.folder, vcell_mv))
        lost = state_counts(output, vcell_mv)
        value = judge(hold_snm_mv(self.folder, vcell_mv), lost, vcell_mv)
        print(f"VDD_CELL {vcell_mv} mV: hold SNM {value:.2f} mV, {lost} cells or latches lost, "
              f"{time.monotonic() - started:.0f} s", file=sys.stderr)
        return value

    def close(self, failed: bool = False):
        if failed and self.process.poll() is None:
            self.process.kill()
        if self.process.poll() is None:
            try:
                self.process.stdin.write("set noaskquit\nquit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.reader.join(timeout=10)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(failed=kind is not None)


# the bench

def tile_nodes(netlist: Path) -> set[str]:
    names = set()
    for line in Path(netlist).read_text(errors="replace").lower().splitlines():
        if line[:1] in ("x", "r", "c", "m", "d"):
            names.update(line.split()[1:])
    return names


def check_nodes(deck: str, netlist: Path) -> None:
    """Every tile node that the deck and its commands name must exist, or ngspice makes it up."""
    named = set(re.findall(rf"(?i)\b{INSTANCE}\.([\w\[\]]+)", deck.lower()))
    missing = sorted(named - tile_nodes(netlist))
    if missing:
        raise RetentionError(f"the extracted tile has no node {', '.join(missing[:3])}"
                             + (f" or {len(missing) - 3} more" if len(missing) > 3 else ""))


def figures(found: Search) -> tuple[list[str], list[str]]:
    """The printed figures, and notes for stderr."""
    row, column = tiledecks.INNER
    lines, notes = [f"drv_mv = {found.holding_mv}"], []
    if found.failing_mv is None:
        notes.append(f"cell r{row}c{column} still holds at the low end of {found.holding_mv} mV, "
                     "so the retention voltage lies lower")
    else:
        lines.append(f"drv_low_mv = {found.failing_mv}")
    lines += [f"hold_snm_at_drv_mv = {found.snm_at(found.holding_mv):.2f}", f"evaluations = {len(found.evaluations)}"]
    return lines, notes


def setting(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise RetentionError(f"{name} is not set; the sign-off runs this bench")
    return value


def main() -> int:
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header, netlist = Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST"))
        vdd_mv = round(float(setting("SIGNOFF_VDD")) * 1000)
        for path in (header, netlist):
            if not path.is_file():
                raise RetentionError(f"{path} is missing")
        deck = deck_text(header, netlist)
        check_nodes(deck + "\n".join(evaluation_commands(folder, LIMIT_MV)), netlist)
        (folder / "retention.sp").write_text(deck)

        started = time.monotonic()
        with Session(folder, folder / "retention.sp") as session:
            session.batch([])
            print(f"tile loaded in {time.monotonic() - started:.0f} s", file=sys.stderr)
            found = search(session.evaluate, vdd_mv)
    except (RetentionError, snm.CurveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines, notes = figures(found)
    for note in notes:
        print(note, file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
