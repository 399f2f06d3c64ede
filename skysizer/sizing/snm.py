"""Static noise margin of the bitcell from its butterfly curves."""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAX_STEP_V = 0.005
# a transient's time points land on its step to within rounding, which left 20.0004 mV
# steps in a 20 mV sweep
STEP_TOLERANCE_V = 1e-5
# the tile benches sweep in 20 mV steps (see skysizer.benches.tiledecks)
TILE_MAX_STEP_V = 0.020
SPAN_TOLERANCE_V = 0.001
LEVEL_MARGIN_V = 0.1
# a gap between the curves at or below this closes a lobe
TOUCH_V = 1e-4

CURVES = {
    "hold": ("butterfly_hold_forward.txt", "butterfly_hold_reverse.txt"),
    "read": ("butterfly_read_forward.txt", "butterfly_read_reverse.txt"),
}


class CurveError(ValueError):
    pass


class NoLobes(CurveError):
    """Readable curves that enclose fewer than two lobes, as a cell below its retention voltage gives."""


@dataclass(frozen=True)
class Curve:
    forced: np.ndarray
    read: np.ndarray


@dataclass(frozen=True)
class Lobes:
    """Sides of the largest squares, in volts."""

    q_low: float
    q_high: float

    @property
    def snm(self) -> float:
        return min(self.q_low, self.q_high)


def least_points(vdd: float, max_step: float = MAX_STEP_V) -> int:
    return math.ceil(round(vdd / max_step, 6)) + 1


def read_curve(path: Path, vdd: float, release: bool = False, max_step: float = MAX_STEP_V) -> Curve:
    """One curve as (forced, read) pairs; with release, the rows forced below 0 V are dropped first.

    The tile benches let go of their state holders while the forced node is still
    below 0 V, so their curves begin with such rows.
    """
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: {len(fields)} fields where 2 were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: {line.strip()!r} is not finite")
        rows.append(values)

    if release:
        rows = [row for row in rows if row[0] >= -SPAN_TOLERANCE_V]
    if len(rows) < least_points(vdd, max_step):
        raise CurveError(f"{path}: {len(rows)} points, fewer than the {least_points(vdd, max_step)} of a "
                         f"{max_step * 1e3:g} mV sweep")
    table = np.array(rows)
    forced, read = table[:, 0], table[:, 1]

    steps = np.diff(forced)
    if np.any(steps <= 0):
        place = int(np.argmax(steps <= 0)) + 2
        raise CurveError(f"{path}:{place}: the sweep does not rise")
    if steps.max() > max_step + STEP_TOLERANCE_V:
        raise CurveError(f"{path}: a sweep step of {steps.max() * 1e3:.3f} mV, more than {max_step * 1e3:g} mV")
    if abs(forced[0]) > SPAN_TOLERANCE_V or abs(forced[-1] - vdd) > SPAN_TOLERANCE_V:
        raise CurveError(f"{path}: the sweep runs from {forced[0]:.4f} V to {forced[-1]:.4f} V, not 0 to {vdd:g} V")
    if read.min() < -LEVEL_MARGIN_V or read.max() > vdd + LEVEL_MARGIN_V:
        raise CurveError(f"{path}: the read node leaves the range -{LEVEL_MARGIN_V:g} V to vdd + {LEVEL_MARGIN_V:g} V")
    return Curve(forced, read)


def _runs(sign: np.ndarray):
    start = 0
    for index in range(1, len(sign) + 1):
        if index == len(sign) or sign[index] != sign[start]:
            yield start, index - 1
            start = index


def lobes(forward: Curve, reverse: Curve) -> Lobes:
    """forward holds QB against a forced Q, reverse holds Q against a forced QB."""
    # both curves in the (Q, QB) plane, the reverse one mirrored
    forward_x, forward_y = forward.forced, forward.read
    reverse_x, reverse_y = reverse.read[::-1], reverse.forced[::-1]

    # Along each 45 degree line u = Q - QB a square has its diagonal from one curve
    # to the other, and its side is the distance in Q between them.
    forward_u = forward_x - forward_y
    reverse_u = reverse_x - reverse_y
    for name, u in (("forward", forward_u), ("reverse", reverse_u)):
        if np.any(np.diff(u) <= 0):
            raise CurveError(f"the {name} curve has a slope of 1 or more, so a 45 degree line meets it twice")

    low, high = max(forward_u[0], reverse_u[0]), min(forward_u[-1], reverse_u[-1])
    if low >= high:
        raise CurveError("the curves share no 45 degree line")
    u = np.union1d(forward_u, reverse_u)
    u = u[(u >= low) & (u <= high)]
    side = np.interp(u, forward_u, forward_x) - np.interp(u, reverse_u, reverse_x)

    # A lobe lies between two meetings of the curves. A run of one sign that
    # reaches either end of the shared range is open, so it is no lobe.
    sign = np.where(side > TOUCH_V, 1, np.where(side < -TOUCH_V, -1, 0))
    found = {1: 0.0, -1: 0.0}
    enclosed = {1: False, -1: False}
    for first, last in _runs(sign):
        if sign[first] == 0 or first == 0 or last == len(sign) - 1:
            continue
        enclosed[sign[first]] = True
        found[sign[first]] = max(found[sign[first]], float(np.max(sign[first] * side[first:last + 1])))
    if not all(enclosed.values()):
        raise NoLobes("the curves do not cross three times, so there are no two lobes")
    return Lobes(q_low=found[1], q_high=found[-1])


def butterfly(folder: Path, kind: str, vdd: float, release: bool = False, max_step: float = MAX_STEP_V) -> Lobes:
    forward, reverse = (read_curve(Path(folder) / name, vdd, release, max_step) for name in CURVES[kind])
    return lobes(forward, reverse)


def cell_supply(environment) -> float:
    """VDD_CELL of a sign-off run: its own parameter where the corner sets one, else the corner's vdd."""
    return float(environment.get("SIGNOFF_VDD_CELL") or environment.get("SIGNOFF_VDD") or "1.2")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.snm", description="hold and read SNM from butterfly curves")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="the cell's supply in V (default $SIGNOFF_VDD_CELL, else $SIGNOFF_VDD, else 1.2)")
    parser.add_argument("--release", action="store_true", help="drop the rows forced below 0 V (tile benches)")
    parser.add_argument("--max-step-mv", type=float, default=MAX_STEP_V * 1e3, help="largest sweep step allowed")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise CurveError("no run folder: give one or set SIGNOFF_DIR")
        vdd = arguments.vdd if arguments.vdd is not None else cell_supply(os.environ)
        if not 0 < arguments.max_step_mv <= TILE_MAX_STEP_V * 1e3:
            raise CurveError(f"a largest step of {arguments.max_step_mv:g} mV is outside 0 to {TILE_MAX_STEP_V * 1e3:g} mV")
        figures = {kind: butterfly(Path(arguments.folder), kind, vdd, arguments.release, arguments.max_step_mv / 1e3).snm
                   for kind in CURVES}
    except (CurveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for kind, snm in figures.items():
        print(f"{kind}_snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
