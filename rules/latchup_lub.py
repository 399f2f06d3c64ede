"""Kit rule LU.b on a built GDS: every part of an N+ area in the PWell lies within 20 um of a substrate tie.

python3 -m rules.latchup_lub GDS [GDS ...]
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from rules.layout import Layout, LayoutError

RULE = "LU.b"
LIMIT_UM = 20.0
STEP_UM = 0.02


@dataclass
class Farthest:
    distance_um: float
    x_um: float
    y_um: float


def diffusions(layout: Layout) -> tuple[db.Region, db.Region]:
    """N+ areas in the PWell and the contacted substrate ties, derived as the kit's deck does."""
    activ = layout.region("Activ")
    psd = layout.region("pSD")
    outside_pwell = layout.region("NWell") + layout.region("PWell.block")
    nplus = (activ - psd - layout.region("nSD.block")) - outside_pwell
    ties = ((activ & psd) - outside_pwell).interacting(layout.region("Cont"))
    return nplus.merged(), ties.merged()


def segments(region: db.Region, dbu: float) -> np.ndarray:
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in region.edges()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def distances(points: np.ndarray, edges: np.ndarray) -> np.ndarray:
    """Distance of each point to the nearest of the edges."""
    start = edges[:, 0:2]
    along = edges[:, 2:4] - start
    length2 = np.maximum((along ** 2).sum(axis=1), 1e-18)
    nearest = np.full(len(points), np.inf)
    for first in range(0, len(points), 4096):
        chunk = points[first:first + 4096]
        offset = chunk[:, None, :] - start[None, :, :]
        t = np.clip((offset * along[None, :, :]).sum(axis=2) / length2[None, :], 0.0, 1.0)
        gap = offset - t[:, :, None] * along[None, :, :]
        nearest[first:first + 4096] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def samples(polygon: db.Polygon, dbu: float) -> np.ndarray:
    """Grid points inside each convex piece of the polygon at STEP_UM, and its outline at the same step.

    Every point of the polygon is then within STEP_UM of a sample, and distance to a tie changes no
    faster than position, so the farthest distance found is short of the true one by at most STEP_UM.
    """
    found = []
    for piece in polygon.decompose_convex():
        corners = np.array([(point.x, point.y) for point in piece.each_point()], dtype=float) * dbu
        low, high = corners.min(axis=0), corners.max(axis=0)
        xs = np.arange(low[0], high[0] + STEP_UM / 2, STEP_UM)
        ys = np.arange(low[1], high[1] + STEP_UM / 2, STEP_UM)
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        inside = np.ones(len(grid), dtype=bool)
        area2 = np.sum(corners[:, 0] * np.roll(corners[:, 1], -1) - np.roll(corners[:, 0], -1) * corners[:, 1])
        for index in range(len(corners)):
            a, b = corners[index], corners[(index + 1) % len(corners)]
            cross = (b[0] - a[0]) * (grid[:, 1] - a[1]) - (b[1] - a[1]) * (grid[:, 0] - a[0])
            inside &= cross * math.copysign(1.0, area2) >= -1e-9
            count = max(1, math.ceil(math.dist(a, b) / STEP_UM))
            fraction = np.linspace(0.0, 1.0, count + 1)[:, None]
            found.append(a + fraction * (b - a))
        found.append(grid[inside])
    return np.concatenate(found)


def farthest(polygon: db.Polygon, ties: np.ndarray, dbu: float) -> Farthest:
    box = polygon.bbox()
    center = np.array([[box.center().x * dbu, box.center().y * dbu]])
    if len(ties) == 0:
        return Farthest(math.inf, center[0, 0], center[0, 1])

    # ties that can be the nearest for some point of the shape
    half_diagonal = math.hypot(box.width(), box.height()) * dbu / 2
    start = ties[:, 0:2]
    along = ties[:, 2:4] - start
    t = np.clip(((center - start) * along).sum(axis=1) / np.maximum((along ** 2).sum(axis=1), 1e-18), 0, 1)
    reach = np.sqrt(((center - start - t[:, None] * along) ** 2).sum(axis=1))
    candidates = ties[reach <= reach.min() + 2 * half_diagonal + 1e-9]

    points = samples(polygon, dbu)
    nearest = distances(points, candidates)
    worst = int(nearest.argmax())
    return Farthest(float(nearest[worst]), float(points[worst, 0]), float(points[worst, 1]))


def check(path: str) -> tuple[int, str]:
    """Violations printed for one GDS, and its summary line; LayoutError if nothing can be measured."""
    layout = Layout(path)
    nplus, ties = diffusions(layout)
    if layout.region("Activ").is_empty():
        raise LayoutError(f"{path}: no Activ, LU.b measured nothing")
    tie_edges = segments(ties, layout.dbu)
    results = [(polygon, farthest(polygon, tie_edges, layout.dbu)) for polygon in nplus.each()]

    violations = 0
    for polygon, result in results:
        if result.distance_um > LIMIT_UM:
            violations += 1
            shown = "no substrate tie" if math.isinf(result.distance_um) else f"{result.distance_um:.3f} um"
            print(f"{RULE} violation in {layout.name} at ({result.x_um:.3f}, {result.y_um:.3f}): "
                  f"N+ area {shown} from the nearest substrate tie, limit {LIMIT_UM:g} um")

    if not results:
        summary = (f"{layout.name}: no N+ area outside NWell ({ties.count()} substrate ties), "
                   f"all Activ is p+ or in NWell")
    else:
        worst = max(results, key=lambda item: item[1].distance_um)[1]
        shown = "no substrate tie" if math.isinf(worst.distance_um) else f"{worst.distance_um:.3f} um"
        summary = (f"{layout.name}: {len(results)} N+ areas, {ties.count()} substrate ties, largest distance "
                   f"{shown} at ({worst.x_um:.3f}, {worst.y_um:.3f})")
    return violations, summary


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rules.latchup_lub", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    violations = errors = 0
    for path in args.gds:
        try:
            found, summary = check(path)
        except LayoutError as error:
            errors += 1
            print(f"{RULE} error: {error}")
            continue
        violations += found
        print(summary)

    print(f"{RULE}: {violations} violations, {errors} layouts not measured, "
          f"{len(args.gds) - errors} layouts measured, sampling step {STEP_UM:g} um")
    return 1 if violations or errors else 0


if __name__ == "__main__":
    sys.exit(main())
