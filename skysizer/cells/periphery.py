"""What the periphery cells share: timing targets, characterised figures, the sizes file and extraction."""

from __future__ import annotations

import math
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES_FILE = ROOT / "data" / "periphery.toml"
CONFIG = "signoff/sram6t.toml"
EXTRACTED = ROOT / "build" / "extracted"
MODULES = ("precharge", "write_driver", "sense_amp", "row_decoder")

# Full-gate drive is lower at 125 C and near-threshold drive at -40 C, so drivers
# are sized at the slower of the two and the targets hold at both.
SLOW_CORNERS = ("ss_m40", "ss_125")

# timing targets at the slow corners, within the 5 ns operation of the March
PRECHARGE_RESTORE_NS = 0.5      # bit line from 0 V back within 5 % of VDD
WRITE_PULL_NS = 0.5             # bit line from VDD down to 10 % of VDD
WORD_LINE_RISE_NS = 0.2         # 10 % to 90 % of VDD at the far end
WORD_LINE_LOW_MV = 100          # unselected word line, at most
SENSE_MARGIN_MV = 25            # required split is the offset's |mean| plus 3 sigma plus this
SENSE_RESOLVE_NS = 0.5          # SAE rising to Q settled, at the required split


class PeripheryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    """One characterised figure at one corner, with the target it is held to, if any."""

    cell: str
    name: str
    corner: str
    value: float
    unit: str
    limit: float | None = None
    sense: str = ""             # "max" or "min" where a limit is given

    def __post_init__(self):
        if not math.isfinite(self.value):
            raise PeripheryError(f"{self.cell} {self.name} at {self.corner} is {self.value}")
        if (self.limit is None) != (self.sense == ""):
            raise PeripheryError(f"{self.cell} {self.name}: a limit needs its sense and a sense its limit")
        if self.sense not in ("", "max", "min"):
            raise PeripheryError(f"{self.cell} {self.name}: sense {self.sense}")

    @property
    def met(self) -> bool:
        if self.limit is None:
            return True
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit


def read_sizes(name: str, path: Path = SIZES_FILE) -> dict[str, float]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PeripheryError(f"{path} is missing; run make periphery-size") from None
    except tomllib.TOMLDecodeError as error:
        raise PeripheryError(f"{path}: {error}") from None
    if name not in data:
        raise PeripheryError(f"{path} has no [{name}]")
    section = data[name]
    for key, value in section.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PeripheryError(f"{path}: [{name}] {key} = {value!r} is not a positive number")
    return dict(section)


def checked_sizes(name: str, sizes: dict, keys) -> dict[str, float]:
    """The named sizes of a cell as floats, or a PeripheryError naming those that are missing."""
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise PeripheryError(f"{name}: the sizes lack {', '.join(missing)}")
    return {key: float(sizes[key]) for key in keys}


def extract(cells: list[str]) -> dict[str, Path]:
    """Magic extractions of the cells by the sign-off command, as build/extracted/CELL.spice."""
    done = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PeripheryError(f"signoff extract failed:\n{done.stdout}{done.stderr}")
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise PeripheryError(f"signoff extract left no {path}")
    return paths
