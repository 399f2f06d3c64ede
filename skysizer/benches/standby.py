"""Standby current of the 16x16 tile by hand, from the bitcell and the periphery cells on their own benches."""

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Real

from .tiledecks import COLUMNS, ROWS

COLUMN_PARTS = ("precharge", "write_driver", "sense_amp")
PARTS = (*COLUMN_PARTS, "decoder")


class StandbyError(ValueError):
    pass


@dataclass(frozen=True)
class HandFigure:
    cells_na: float
    column_na: float
    decoder_na: float

    @property
    def periphery_na(self) -> float:
        return COLUMNS * self.column_na + self.decoder_na

    @property
    def total_na(self) -> float:
        return self.cells_na + self.periphery_na


def _current(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0:
        raise StandbyError(f"{name} = {value!r} is not a current of zero or more")
    return float(value)


def hand_figure(cell_pa, periphery_na: dict) -> HandFigure:
    """Every cell's leakage (supply and both bit lines, in pA) plus 16 columns of periphery and the decoder (nA).

    The precharge figure already holds the bit line leakage of its own 16 cells, which the
    cells' part counts again, and the sense amplifier figure leaves out the current into its
    bit line inputs. The two errors are of opposite sign, so the sum is an estimate and not a bound.
    """
    if not isinstance(periphery_na, dict):
        raise StandbyError(f"the periphery currents come as a dict of {', '.join(PARTS)}")
    missing = [name for name in PARTS if name not in periphery_na]
    unknown = sorted(set(periphery_na) - set(PARTS), key=str)
    if missing or unknown:
        raise StandbyError(f"periphery currents lack {missing} and have unknown {unknown}")
    cell = _current("cell_pa", cell_pa)
    parts = {name: _current(name, periphery_na[name]) for name in PARTS}
    return HandFigure(cells_na=ROWS * COLUMNS * cell / 1000,
                      column_na=sum(parts[name] for name in COLUMN_PARTS),
                      decoder_na=parts["decoder"])
