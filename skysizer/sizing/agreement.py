"""Agreement of the table model with a second simulation, figure by figure."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

TOLERANCE = 0.10
# margins are held to half their guard band in the optimiser
MARGIN_LIMIT_MV = 5.0


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class Gap:
    figure: str
    model: float
    spice: float

    @property
    def relative(self) -> float:
        return (self.model - self.spice) / abs(self.spice)


def _value(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise AgreementError(f"{what}: {value!r} is not a finite number")
    return float(value)


def gaps(model: dict, spice: dict) -> list[Gap]:
    """Both sides must give the same figures; a zero reference cannot carry a relative gap."""
    if not spice:
        raise AgreementError("no figures to compare")
    if set(model) != set(spice):
        raise AgreementError(f"the figures differ: model {sorted(model)}, ngspice {sorted(spice)}")
    found = []
    for name in spice:
        reference = _value(f"ngspice {name}", spice[name])
        if reference == 0:
            raise AgreementError(f"ngspice {name} is zero")
        found.append(Gap(name, _value(f"model {name}", model[name]), reference))
    return found


def disagreements(model: dict, spice: dict, tolerance: float = TOLERANCE, absolute: dict | None = None) -> list[Gap]:
    """Figures whose model value lies more than tolerance away from ngspice, relative to ngspice.

    A figure named in absolute is held to that many of its own units instead.
    """
    absolute = absolute or {}
    unknown = set(absolute) - set(spice)
    if unknown:
        raise AgreementError(f"absolute limits for figures that are not compared: {sorted(unknown)}")
    found = []
    for gap in gaps(model, spice):
        if gap.figure in absolute:
            if abs(gap.model - gap.spice) > _value(f"limit of {gap.figure}", absolute[gap.figure]):
                found.append(gap)
        elif abs(gap.relative) > tolerance:
            found.append(gap)
    return found
