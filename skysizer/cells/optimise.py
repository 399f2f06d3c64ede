"""Cell sizes that minimise area and standby leakage under every bitcell row, from the tables alone."""

from __future__ import annotations

import argparse
import math
import os
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from ..model import GRID_UM, W_MIN_UM
from ..sizing import cellmodel, spicerun, tables, worst
from ..sizing.cell_sizes import SIZES_FILE, Sizes, first_sizes, inputs_from_tables
from . import bitcell, layout

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "sizing.md"

# width ranges in um, on the 5 nm grid; the gate length is one of the table's own lengths
RANGES = {"pd_w": (W_MIN_UM, 0.6), "pg_w": (W_MIN_UM, 0.6), "pu_w": (W_MIN_UM, 0.3)}
LENGTHS_UM = tables.LENGTHS_UM

# 1 um2 of area is worth 20 pA of cell leakage at tt
LEAKAGE_WEIGHT_UM2_PER_PA = 0.05
# cost of each mV short of a row plus its guard band, and of a cell that cannot be drawn
SHORTFALL_COST_PER_MV = 1.0
UNDRAWABLE_COST = 1e4

# Guard bands in mV over each limit. They cover the largest gap between the table model and
# the schematic in ngspice at the first sizes and at the chosen sizes (reports/sizing.md),
# which tests hold below 5 mV, and the extracted cell gives the schematic's DC figures.
# The mismatch row also covers the gap between the schematic and the extracted netlist.
GUARD_MV = {"hold": 10.0, "read": 10.0, "write": 10.0, "read_3sigma": 15.0}

SEED = 1
POLISH_STARTS = 6
POPULATION = 12
GENERATIONS = 25


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    hold_mv: float
    read_mv: float
    write_mv: float
    read_3sigma_mv: float
    area_um2: float
    corners: tuple[str, ...]


def limits(path: Path = tables.LIMITS, crossings: bool = True) -> Limits:
    """The bitcell rows of the specification, held at its corners and, by default, at the crossings too.

    The crossing corners (sf and fs at -40 C and 125 C) are not rows of the specification. They
    are held because a cell sized at the five corners alone read 122.8 mV at fs 125 C.
    """
    spec = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in spec.get("spec", [])}
    try:
        corners = tuple(corner["name"] for corner in spec["corner"])
        return Limits(float(rows["cell_hold_snm"]["min"]), float(rows["cell_read_snm"]["min"]),
                      float(rows["cell_write_margin"]["min"]), float(rows["cell_read_snm_3sigma"]["min"]),
                      float(rows["bitcell_area"]["max"]),
                      corners + (tuple(name for name, _, _ in tables.CROSSINGS) if crossings else ()))
    except KeyError as missing:
        raise SizingError(f"{path}: no {missing}") from None


def sizes_from_steps(steps) -> Sizes:
    pd, pg, pu = (round(low + int(step) * GRID_UM, 3) for (low, _), step in zip(RANGES.values(), steps[:3]))
    length = LENGTHS_UM[int(steps[3])]
    return Sizes(pd, length, pg, length, pu, length, round(pd / pg, 4), round(pu / pg, 4))


def steps_of(sizes: Sizes) -> tuple[int, ...]:
    values = (sizes.pd_w, sizes.pg_w, sizes.pu_w)
    if sizes.pd_l not in LENGTHS_UM:
        raise SizingError(f"a gate length of {sizes.pd_l} um is not one of the table's {LENGTHS_UM}")
    return tuple(int(round((value - low) / GRID_UM)) for (low, _), value in zip(RANGES.values(), values)) + (
        LENGTHS_UM.index(sizes.pd_l),)


def bounds() -> list[tuple[int, int]]:
    return [(0, int(round((high - low) / GRID_UM))) for low, high in RANGES.values()] + [(0, len(LENGTHS_UM) - 1)]


@dataclass
class Evaluation:
    sizes: Sizes
    area_um2: float = math.nan
    leakage_pa: float = math.nan
    corners: dict = field(default_factory=dict)
    read_mean_mv: float = math.nan
    read_sigma_mv: float = math.nan
    read_3sigma_mv: float = math.nan
    shortfall_mv: float = math.nan
    drawable: bool = True
    note: str = ""
    seconds: float = 0.0

    @property
    def cost(self) -> float:
        if not self.drawable:
            return UNDRAWABLE_COST
        return (self.area_um2 + LEAKAGE_WEIGHT_UM2_PER_PA * self.leakage_pa
                + SHORTFALL_COST_PER_MV * self.shortfall_mv)

    @property
    def feasible(self) -> bool:
        return self.drawable and self.shortfall_mv == 0


def shortfall(figures: dict, read_3sigma_mv: float, area_um2: float, bound: Limits) -> float:
    """Sum of the mV by which each row at each corner falls short of its limit plus guard."""
    total = 0.0
    for corner in bound.corners:
        f = figures[corner]
        total += max(0.0, bound.hold_mv + GUARD_MV["hold"] - f.hold_snm_mv)
        total += max(0.0, bound.read_mv + GUARD_MV["read"] - f.read_snm_mv)
        total += max(0.0, bound.write_mv + GUARD_MV["write"] - f.write_margin_mv)
    total += max(0.0, bound.read_3sigma_mv + GUARD_MV["read_3sigma"] - read_3sigma_mv)
    # area is exact from the drawing plan, so it takes no guard; 100 mV a um2 keeps the scales apart
    total += 100.0 * max(0.0, area_um2 - bound.area_um2)
    return total


def evaluate(sizes: Sizes, bound: Limits | None = None) -> Evaluation:
    bound = bound or limits()
    start = time.process_time()
    result = Evaluation(sizes)
    try:
        result.area_um2 = layout.area_um2(sizes)
    except ValueError as error:
        result.drawable, result.note = False, str(error)
        result.seconds = time.process_time() - start
        return result
    try:
        result.corners = {corner: cellmodel.figures(sizes, corner) for corner in bound.corners}
        spread = cellmodel.read_spread(sizes, "tt")
        result.leakage_pa = cellmodel.leakage(cellmodel.cell(sizes, "tt")).total_a * 1e12
    except (cellmodel.ModelError, ValueError) as error:
        # a cell without two lobes or without a write trip fails every row it touches
        result.drawable, result.note = False, f"model: {error}"
        result.seconds = time.process_time() - start
        return result
    result.read_mean_mv, result.read_sigma_mv = spread.mean_mv, spread.sigma_mv
    result.read_3sigma_mv = spread.three_sigma_mv
    result.shortfall_mv = shortfall(result.corners, result.read_3sigma_mv, result.area_um2, bound)
    result.seconds = time.process_time() - start
    return result


def _evaluate_steps(steps) -> Evaluation:
    os.environ["OMP_NUM_THREADS"] = "1"
    return evaluate(sizes_from_steps(steps))


class Search:
    """The population objective of differential_evolution, evaluated in a pool with a cache."""

    def __init__(self, pool: Pool):
        self.pool = pool
        self.cache: dict[tuple[int, ...], Evaluation] = {}

    def __call__(self, population: np.ndarray) -> np.ndarray:
        keys = [tuple(int(round(v)) for v in column) for column in np.atleast_2d(population.T)]
        fresh = sorted({key for key in keys if key not in self.cache})
        for key, result in zip(fresh, self.pool.map(_evaluate_steps, fresh)):
            self.cache[key] = result
        return np.array([self.cache[key].cost for key in keys])


def initial_population(first: np.ndarray, seed: int) -> np.ndarray:
    """The first sizes, a coarse lattice of pull-down and access widths, and random members."""
    highs = np.array([high for _, high in bounds()], dtype=float)
    rng = np.random.default_rng(seed)
    population = rng.integers(0, highs + 1, size=(POPULATION * len(highs), len(highs))).astype(float)
    population[0] = first
    # the drawn area steps where a width reaches the contact diffusion, so the lattice
    # puts members on both sides of those steps from the start
    lattice = [(pd, pg) for pd in (0.15, 0.2, 0.3, 0.45) for pg in (0.15, 0.2, 0.3, 0.45)]
    for row, (pd, pg) in enumerate(lattice, start=1):
        population[row] = steps_of(Sizes(pd, LENGTHS_UM[0], pg, LENGTHS_UM[0], W_MIN_UM, LENGTHS_UM[0], 0, 0))
    return population


def plateau_leaders(cache: dict, count: int) -> list[tuple[int, ...]]:
    """The cheapest drawable candidate of each drawn area, for the count cheapest areas.

    The area is flat between the steps of the drawing plan, so the search polishes one
    member on each low plateau. A single start missed a cheaper cell on another plateau.
    """
    leaders: dict[float, tuple[int, ...]] = {}
    for key, evaluation in sorted(cache.items()):
        if not evaluation.drawable:
            continue
        plateau = round(evaluation.area_um2, 4)
        if plateau not in leaders or evaluation.cost < cache[leaders[plateau]].cost:
            leaders[plateau] = key
    return sorted(leaders.values(), key=lambda key: (cache[key].cost, key))[:count]


def polish(search: "Search", start: tuple[int, ...], strides=(8, 4, 2, 1)) -> tuple[int, ...]:
    """Discrete coordinate search from the best member, each stride until no neighbour is cheaper."""
    limits_of = bounds()
    best = start
    for stride in strides:
        while True:
            neighbours = []
            for axis, (low, high) in enumerate(limits_of):
                for move in (-stride, stride):
                    value = min(max(best[axis] + move, low), high)
                    if value != best[axis]:
                        neighbours.append(best[:axis] + (value,) + best[axis + 1:])
            costs = search(np.array(neighbours, dtype=float).T)
            cheapest = int(np.argmin(costs))
            if costs[cheapest] >= search.cache[best].cost:
                break
            best = neighbours[cheapest]
    return best


@dataclass(frozen=True)
class Outcome:
    start: Evaluation
    best: Evaluation
    candidates: int
    model_seconds_per_candidate: float
    generations: int


def optimise(jobs: int | None = None, seed: int = SEED, generations: int = GENERATIONS) -> Outcome:
    from scipy.optimize import differential_evolution

    start = first_sizes(inputs_from_tables())
    lows = [low for low, _ in bounds()]
    with Pool(jobs or os.cpu_count()) as pool:
        search = Search(pool)
        first = np.array(steps_of(start), dtype=float)
        population = initial_population(first, seed)
        result = differential_evolution(
            search, bounds(), init=population, integrality=[True] * len(lows), seed=seed,
            maxiter=generations, tol=0, polish=False, vectorized=True, updating="deferred")
        starts = plateau_leaders(search.cache, POLISH_STARTS) + [tuple(int(round(v)) for v in result.x)]
        finishes = [polish(search, start) for start in dict.fromkeys(starts)]
        best = min((search.cache[key] for key in finishes), key=lambda evaluation: evaluation.cost)
        start_evaluation = search.cache[tuple(int(v) for v in first)]
        evaluations = list(search.cache.values())
    if not best.feasible:
        raise SizingError(f"no candidate met every row; the best falls {best.shortfall_mv:.1f} mV short")
    seconds = sum(e.seconds for e in evaluations) / len(evaluations)
    return Outcome(start_evaluation, best, len(evaluations), seconds, int(result.nit))


def spice_seconds_per_candidate(candidates: list[Sizes], folder: Path, samples: int = 40) -> float:
    """CPU seconds of ngspice for the same figures as the table model gives, per candidate."""
    bound = limits()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for index, sizes in enumerate(candidates):
        cell = bitcell.bitcell(sizes)
        for corner in bound.corners:
            spicerun.corner_figures(cell, corner, folder / f"candidate_{index}" / corner)
        spicerun.leakage_pa(cell, "tt", folder / f"candidate_{index}" / "leakage")
        spicerun.read_snm_samples(cell, samples, folder / f"candidate_{index}" / "mismatch")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return used / len(candidates)


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def sizes_toml(outcome: Outcome, spice_seconds: float, checked: int, run: str) -> str:
    best, s = outcome.best, outcome.best.sizes
    lines = ["# generated by `make size` (python3 -m skysizer.optimise); do not edit",
             f"# run: {run}",
             "",
             "[sizes]",
             f"pd_w = {s.pd_w}", f"pd_l = {s.pd_l}", f"pg_w = {s.pg_w}", f"pg_l = {s.pg_l}",
             f"pu_w = {s.pu_w}", f"pu_l = {s.pu_l}",
             "",
             "[predicted]",
             f"area_um2 = {best.area_um2:.4f}",
             f"leakage_pa = {best.leakage_pa:.3f}",
             f"read_mean_mv = {best.read_mean_mv:.2f}",
             f"read_sigma_mv = {best.read_sigma_mv:.2f}",
             f"read_3sigma_mv = {best.read_3sigma_mv:.2f}"]
    for corner, f in best.corners.items():
        lines.append(f"{corner} = {{hold_snm_mv = {f.hold_snm_mv:.2f}, read_snm_mv = {f.read_snm_mv:.2f}, "
                     f"write_margin_mv = {f.write_margin_mv:.2f}}}")
    bound = limits()
    lines += ["", "[binding]"]
    for row, key, minimum in (("cell_hold_snm", "hold_snm_mv", bound.hold_mv), ("cell_read_snm", "read_snm_mv", bound.read_mv),
                              ("cell_write_margin", "write_margin_mv", bound.write_mv)):
        found = worst.worst_of_row({corner: getattr(f, key) for corner, f in best.corners.items()}, minimum=minimum)
        lines.append(f'{row} = {{corner = "{found.corner}", margin_mv = {found.margin:.2f}}}')
    lines += ["", "[search]",
              f"seed = {SEED}", f"population = {POPULATION * len(bounds())}", f"generations = {outcome.generations}",
              f"candidates = {outcome.candidates}",
              f"model_cpu_s_per_candidate = {outcome.model_seconds_per_candidate:.3f}",
              f"ngspice_cpu_s_per_candidate = {spice_seconds:.2f}",
              f"ngspice_candidates_timed = {checked}",
              f"speed_ratio = {spice_seconds / outcome.model_seconds_per_candidate:.1f}",
              "", "[guard_mv]"] + [f"{name} = {value}" for name, value in GUARD_MV.items()]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.optimise")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--timed", type=int, default=4, help="candidates timed in ngspice for the speed ratio")
    parser.add_argument("--out", type=Path, default=SIZES_FILE)
    arguments = parser.parse_args(argv)

    run = f"python3 -m skysizer.optimise -j {arguments.jobs or os.cpu_count()} at {commit()}"
    try:
        outcome = optimise(arguments.jobs, generations=arguments.generations)
    except (SizingError, tables.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{outcome.candidates} candidates, {outcome.model_seconds_per_candidate:.3f} CPU s each on the tables")
    print(f"start {asdict(outcome.start.sizes)} cost {outcome.start.cost:.3f}")
    print(f"best  {asdict(outcome.best.sizes)} cost {outcome.best.cost:.3f}, area {outcome.best.area_um2:.3f} um2, "
          f"leakage {outcome.best.leakage_pa:.2f} pA")

    timed = [outcome.start.sizes, outcome.best.sizes][: arguments.timed]
    rng = np.random.default_rng(SEED)
    while len(timed) < arguments.timed:
        timed.append(sizes_from_steps([rng.integers(low, high + 1) for low, high in bounds()]))
    spice_seconds = spice_seconds_per_candidate(timed, ROOT / "build" / "size_spice")
    print(f"ngspice: {spice_seconds:.2f} CPU s per candidate over {len(timed)} candidates")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(sizes_toml(outcome, spice_seconds, len(timed), run))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
