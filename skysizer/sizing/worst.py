"""Binding corner of a specification row from its results at each corner."""

from __future__ import annotations

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

SENSES = ("min", "max")


class ResultError(ValueError):
    pass


@dataclass(frozen=True)
class Worst:
    """The binding corner, and its margin to the bound when one was given (negative when missed)."""

    corner: str
    value: float
    margin: float | None = None


def _number(what: str, value) -> float:
    # bool is an int to Python, but a true or false result is no margin
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ResultError(f"{what}: {value!r} is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise ResultError(f"{what}: {value!r} is not finite")
    return number


def worst(results: Mapping[str, float], sense: str, bound: float | None = None) -> Worst:
    """The least result for a "min" row and the greatest for a "max" row.

    A tie goes to the corner that comes first in results. Every result is
    checked, including those that cannot bind.
    """
    if sense not in SENSES:
        raise ResultError(f"sense {sense!r} is neither 'min' nor 'max'")
    if not isinstance(results, Mapping):
        raise ResultError(f"results are a {type(results).__name__}, not a mapping of corner to value")
    if not results:
        raise ResultError("no corner results")
    values = {corner: _number(f"corner {corner}", value) for corner, value in results.items()}

    corner, value = None, None
    for name, number in values.items():
        if value is None or (number < value if sense == "min" else number > value):
            corner, value = name, number

    if bound is None:
        return Worst(corner, value)
    bound = _number("bound", bound)
    return Worst(corner, value, value - bound if sense == "min" else bound - value)


def worst_of_row(results: Mapping[str, float], minimum: float | None = None, maximum: float | None = None) -> Worst:
    """The binding corner of a row with exactly one bound, and its margin to it."""
    if (minimum is None) == (maximum is None):
        raise ResultError("a row takes exactly one of minimum and maximum")
    if minimum is not None:
        return worst(results, "min", minimum)
    return worst(results, "max", maximum)
