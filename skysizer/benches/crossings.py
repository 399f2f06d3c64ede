"""Crossing cases: the corners of signoff/crossings.toml, the rows each bench holds there, the figures
that signoff sim wrote for each run, and their verdicts against the rows and the listed misses."""

from __future__ import annotations

import csv
import fnmatch
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "crossings.toml"
MISSES = ROOT / "signoff" / "crossings.misses"
LISTED = "skysizer:crossings:miss:"

# each block's shortest bench, in the order of the report
BENCHES = {
    "cell_butterfly": "sram6t_cell",
    "cell_write": "sram6t_cell",
    "column_precharge": "sram6t_precharge",
    "column_write": "sram6t_write_driver",
    "sense_resolve": "sram6t_sense_amp",
    "sense_hold": "sram6t_sense_amp",
    "decoder_timing": "sram6t_row_decoder",
    "standby": "sram6t_16x16",
    "butterfly": "sram6t_16x16",
    "write": "sram6t_16x16",
    "march": "sram6t_16x16",
}
PACKAGE_BENCH = "march"
PACKAGE_PARAMETERS = ("cbypass", "lbond")
VALUE_FIELDS = ("row", "where", "value", "unit", "netlist")


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()

    @property
    def parameters(self) -> dict:
        return dict(self.params)

    @property
    def vdd_cell(self) -> float:
        return float(self.parameters.get("vdd_cell", self.vdd))

    @property
    def package(self) -> bool:
        return any(name in self.parameters for name in PACKAGE_PARAMETERS)

    def benches(self) -> tuple[str, ...]:
        return (PACKAGE_BENCH,) if self.package else tuple(BENCHES)

    def describe(self) -> str:
        text = f"{self.process} {self.temp:g} C"
        if self.vdd_cell != self.vdd:
            text += f", VDD {self.vdd:g} V, VDD_CELL {self.vdd_cell:g} V"
        else:
            text += f", {self.vdd:g} V"
        if self.package:
            values = self.parameters
            text += f", bypass {float(values['cbypass']) * 1e15:g} fF, bond wire {float(values['lbond']) * 1e9:g} nH"
        return text


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    cell: str
    about: str
    judged: bool = True

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]

    def met(self, value: float) -> bool:
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts)


# configuration

def documents(config: Path) -> list[tuple[Path, dict]]:
    """The configuration and every file it includes, the configuration first."""
    found, queue = [], [Path(config)]
    while queue:
        path = queue.pop(0)
        if not path.is_file():
            raise CrossingError(f"{path}: no such file")
        try:
            document = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}") from None
        found.append((path, document))
        if "include" in document:
            queue.append(ROOT / document["include"])
    return found


def load_crossings(config: Path = CONFIG) -> list[Crossing]:
    """The corners that the configuration adds to the specification's own."""
    own = documents(config)[0][1]
    corners = own.get("corner", [])
    if not corners:
        raise CrossingError(f"{config}: no [[corner]] of its own")
    found = []
    for corner in corners:
        try:
            params = tuple(sorted((str(name), value) for name, value in corner.get("params", {}).items()))
            found.append(Crossing(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                  params))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{config}: corner {corner.get('name', '?')}: {error}") from None
    names = [crossing.name for crossing in found]
    if len(set(names)) != len(names):
        raise CrossingError(f"{config}: a corner name is given twice")
    partial = [crossing.name for crossing in found
               if crossing.package and not all(name in crossing.parameters for name in PACKAGE_PARAMETERS)]
    if partial:
        raise CrossingError(f"{config}: corner {partial[0]} gives one of {', '.join(PACKAGE_PARAMETERS)} alone")
    return found


def reference_corners(config: Path = CONFIG) -> dict[str, Crossing]:
    """The specification's corners by name, against which the package crossings are compared."""
    found = {}
    for _, document in documents(config)[1:]:
        for corner in document.get("corner", []):
            found[corner["name"]] = Crossing(corner["name"], corner["process"], float(corner["vdd"]),
                                             float(corner["temp"]))
    return found


def load_rows(config: Path = CONFIG) -> list[Row]:
    """Every row of the configuration and its includes on a bench of BENCHES, less the mismatch rows.

    A row that the specification sets at named corners only is printed and not judged, except a
    row that counts cells out of their set state, which voids a bench's figures at any corner.
    """
    rows = []
    for path, document in documents(config):
        for spec in document.get("spec", []):
            figure = str(spec.get("figure", ""))
            if figure.split(".")[0] not in BENCHES or "samples" in spec:
                continue
            if "min" not in spec and "max" not in spec:
                raise CrossingError(f"{path}: row {spec.get('name')} has no limit")
            judged = "corners" not in spec or figure.endswith(".unset_cells")
            rows.append(Row(spec["name"], figure, _number(spec.get("min")), _number(spec.get("max")),
                            spec.get("unit", ""), spec.get("cell", BENCHES[figure.split(".")[0]]),
                            spec.get("about", spec["name"]), judged))
    missing = [bench for bench in BENCHES if not any(row.bench == bench for row in rows)]
    if missing:
        raise CrossingError(f"no row holds the bench {missing[0]}")
    return rows


def _number(value) -> float | None:
    return None if value is None else float(value)


# listed misses

def load_listed(path: Path = MISSES) -> dict[tuple[str, str], str]:
    """(row, crossing pattern) -> reason of every listed miss skysizer:crossings:miss:ROW:CROSSING.

    ROW may name a bench, which lists every row of it, and CROSSING may hold * and ?.
    """
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(LISTED):
            continue
        key, _, reason = line.partition(" ")
        parts = key[len(LISTED):].split(":")
        if len(parts) != 2 or not all(parts):
            raise CrossingError(f"{path}:{number}: {key} is not {LISTED}ROW:CROSSING")
        if not reason.strip():
            raise CrossingError(f"{path}:{number}: {key} gives no reason")
        found[tuple(parts)] = reason.strip()
    return found


# figures of one run

def read_values(path: Path) -> dict[str, list[tuple[str, float]]]:
    """row -> [(where, value)] of the spec/values.csv that signoff sim writes."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header[:len(VALUE_FIELDS)]) != VALUE_FIELDS:
            raise CrossingError(f"{path}: the header is not {','.join(VALUE_FIELDS)}")
        found: dict[str, list[tuple[str, float]]] = {}
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) < len(VALUE_FIELDS):
                raise CrossingError(f"{path}:{number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise CrossingError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise CrossingError(f"{path}:{number}: {fields[2]!r} is not finite")
            found.setdefault(fields[0], []).append((fields[1], value))
    return found


def figure_of(values: dict, row: Row, crossing: str) -> float | None:
    """The row's one value at the crossing, or None when the run gave none."""
    found = [value for where, value in values.get(row.name, []) if where.split()[0] == crossing]
    if len(found) > 1:
        raise CrossingError(f"{len(found)} values of {row.name} at {crossing}")
    return found[0] if found else None


# verdicts

@dataclass(frozen=True)
class Case:
    row: Row
    crossing: str
    value: float | None
    listed: str | None = None

    @property
    def status(self) -> str:
        if self.value is None:
            return "no figure, listed" if self.listed else "no figure"
        if not self.row.judged:
            return "not judged"
        if self.row.met(self.value):
            return "met"
        return "missed, listed" if self.listed else "missed"


def names(row: Row, name: str) -> bool:
    return name in (row.name, row.bench)


def cases(rows: list[Row], crossings: list[Crossing], values: dict[tuple[str, str], dict | None],
          listed: dict[tuple[str, str], str]) -> list[Case]:
    """Every row at every crossing that runs its bench. values maps (bench, crossing) to the run's
    figures, or None for a run that left no readable values."""
    found = []
    for crossing in crossings:
        for bench in crossing.benches():
            run = values.get((bench, crossing.name))
            for row in (row for row in rows if row.bench == bench):
                value = None if run is None else figure_of(run, row, crossing.name)
                reason = next((text for (name, pattern), text in listed.items()
                               if names(row, name) and fnmatch.fnmatchcase(crossing.name, pattern)), None)
                found.append(Case(row, crossing.name, value, reason))
    return found


def failures(found: list[Case], listed: dict[tuple[str, str], str]) -> list[str]:
    """What fails make crossings: a judged case with no figure or missed and not listed, a listed
    case that is met, and a listed row that names no case.

    A bench that stops working at a crossing gives no figure, as a run that did not finish does, so
    such a case passes only when it is listed.
    """
    problems = []
    for case in found:
        where = f"{case.row.name} at {case.crossing}"
        if case.value is None:
            if case.row.judged and not case.listed:
                problems.append(f"{where}: no figure; the run did not finish or printed none")
        elif case.row.judged and not case.row.met(case.value) and not case.listed:
            problems.append(f"{where}: {case.value:g} {case.row.unit}, {case.row.limit()}")
        elif case.listed and case.row.judged and case.row.met(case.value):
            problems.append(f"{where}: {case.value:g} {case.row.unit} meets the row; drop it from signoff/crossings.misses")
    for name, pattern in listed:
        if not any(names(case.row, name) and fnmatch.fnmatchcase(case.crossing, pattern) for case in found):
            problems.append(f"{LISTED}{name}:{pattern} names no case")
    return problems


def worst(found: list[Case], row: str) -> Case | None:
    """The case of a row furthest on the wrong side of its limit, or nearest to it."""
    measured = [case for case in found if case.row.name == row and case.value is not None]
    if not measured:
        return None

    def slack(case):
        row = case.row
        if row.minimum is not None:
            return case.value - row.minimum
        return row.maximum - case.value
    return min(measured, key=slack)
