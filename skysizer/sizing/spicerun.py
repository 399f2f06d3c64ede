"""Benches in plain ngspice outside the sign-off: the bitcell's on its schematic netlist for second
simulations, and the periphery's on the netlists that signoff extract writes."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import netlist
from . import snm, tables
from ..model import Cell

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
TIMEOUT_S = 600


class SpiceError(RuntimeError):
    pass


def write_spiceinit(folder: Path) -> Path:
    """The kit's start-up file in a run folder, with one thread: ngspice 45 starts two OpenMP
    threads by default and does not read OMP_NUM_THREADS."""
    path = Path(folder) / ".spiceinit"
    path.write_text(spiceinit().read_text().rstrip("\n") + "\nset num_threads=1\n")
    return path


def spiceinit() -> Path:
    try:
        return tables.spiceinit()
    except tables.TableError as error:
        raise SpiceError(str(error)) from None


def run(deck, folder: Path, cell: Cell, process: str = "tt", temp: float | None = None, seed: int | None = None,
        check: bool = True) -> str:
    """A copy of a bench in folder with the cell's netlist, the process's library and the temperature.

    With a seed, the process's mismatch library is used and ngspice draws from that seed. Without
    check, the log is returned whatever ngspice reported, for tests of decks that must fail.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = netlist.write(folder / f"{cell.name}.spice", cell)
    return run_deck(deck, folder, {cell.name: path}, process, temp, seed, check)


def run_deck(deck, folder: Path, netlists: dict[str, Path], process: str = "tt", temp: float | None = None,
             seed: int | None = None, check: bool = True, launcher: tuple[str, ...] = (),
             timeout_s: float = TIMEOUT_S) -> str:
    """A bench run on given netlists, one per '.include ../build/<view>/NAME.spice' line of the deck.

    Every such line must name a netlist that is given, and every given netlist must be used, so a
    deck never runs on a stale file from build/. A launcher (taskset -c 0,1) goes before ngspice.
    """
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    text = deck if isinstance(deck, str) else Path(deck).read_text()
    library = f"mos_{process}" + ("_mismatch" if seed is not None else "")
    text, found = re.subn(r"(?m)^\.lib cornerMOSlv\.lib mos_tt\s*$", f".lib cornerMOSlv.lib {library}", text)
    if found != 1:
        raise SpiceError("the deck has no '.lib cornerMOSlv.lib mos_tt' line")
    used = set()

    def include(match):
        name = match.group(1)
        if name not in netlists:
            raise SpiceError(f"the deck includes {name}, and no netlist of it was given")
        used.add(name)
        return f".include {Path(netlists[name]).resolve()}"

    text = re.sub(r"(?m)^\.include \.\./build/\w+/(\w+)\.spice\s*$", include, text)
    if used != set(netlists):
        raise SpiceError(f"the deck does not include {sorted(set(netlists) - used)}")
    extra = ""
    if temp is not None:
        extra += f".temp {temp:g}\n"
    if seed is not None:
        extra += f".option seed={seed}\n"
    text, found = re.subn(r"(?m)^\.end\s*$", f"{extra}.end", text)
    if found != 1:
        raise SpiceError("the deck has no '.end' line")
    (folder / "deck.sp").write_text(text)

    environment = os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "ihp-sg13g2",
                                "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run([*launcher, "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout_s:g} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if check and (done.returncode != 0 or re.search(r"(?im)^\s*error", log)):
        raise SpiceError(f"ngspice failed in {folder}")
    return log


def run_all(function, work, workers: int) -> list:
    """function over each job of work, in order, in at most workers processes; each ngspice run keeps one thread."""
    work = list(work)
    if workers <= 1 or len(work) <= 1:
        return [function(job) for job in work]
    with ProcessPoolExecutor(max_workers=min(workers, len(work))) as pool:
        return list(pool.map(function, work))


def figure(log: str, name: str) -> float:
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SpiceError(f"the log gives {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SpiceError(f"{name} = {found[0]} is not a number") from None


@dataclass(frozen=True)
class SpiceFigures:
    corner: str
    hold_snm_mv: float
    read_snm_mv: float
    write_margin_mv: float


def process_of(corner: str) -> tuple[str, float]:
    for known in tables.all_corners():
        if known.name == corner:
            return known.process, known.temp
    raise SpiceError(f"no corner {corner}")


def corner_figures(cell: Cell, corner: str, folder: Path) -> SpiceFigures:
    process, temp = process_of(corner)
    run(BENCHES / "cell_butterfly.sp", folder / "butterfly", cell, process, temp)
    hold = snm.butterfly(folder / "butterfly", "hold", 1.2).snm
    read = snm.butterfly(folder / "butterfly", "read", 1.2).snm
    log = run(BENCHES / "cell_write.sp", folder / "write", cell, process, temp)
    return SpiceFigures(corner, hold * 1e3, read * 1e3, figure(log, "margin_mv"))


def leakage_pa(cell: Cell, corner: str, folder: Path) -> float:
    process, temp = process_of(corner)
    log = run(BENCHES / "cell_leakage.sp", folder, cell, process, temp)
    if figure(log, "state_gap_v") < 0.9 * 1.2:
        raise SpiceError(f"{folder}: the cell lost its state, so the leakage is void")
    return figure(log, "leakage_pa")


def read_snm_samples(cell: Cell, samples: int, folder: Path, first_seed: int = 1) -> list[float]:
    """Read SNM of fixed-seed mismatch samples at tt, in mV."""
    values = []
    for seed in range(first_seed, first_seed + samples):
        run(BENCHES / "cell_butterfly.sp", folder / f"sample_{seed}", cell, "tt", 27.0, seed=seed)
        values.append(snm.butterfly(folder / f"sample_{seed}", "read", 1.2).snm * 1e3)
    return values
