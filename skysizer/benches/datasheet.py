"""The tile's specification table and plots for the datasheet, from the folder of one sign-off run.

The run folder is build/signoff/sram6t of a ``signoff run`` (spec/values.csv and the benches'
run folders under spec/). Limits come from the sign-off configuration and the locked
specification that it includes, never from the run.
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import datasheet_plots, march

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "sram6t.toml"
REPORT = ROOT / "reports" / "datasheet_spec.md"
PLOTS = ROOT / "doc" / "datasheet"
FRAGMENT = "spec_table.rst"
TIMING_FRAGMENT = "timing_table.rst"
VALUES = Path("spec") / "values.csv"
COMMAND = "python3 -m skysizer.datasheet"
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["row", "limit", "worst", "unit", "where", "margin", "status"]
DIGITS = 5


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    about: str
    samples: int | None = None

    @property
    def limit(self) -> float:
        return self.minimum if self.minimum is not None else self.maximum

    def limit_text(self) -> str:
        return f"at least {number(self.minimum)}" if self.minimum is not None else f"at most {number(self.maximum)}"

    def margin(self, value: float) -> float:
        return value - self.minimum if self.minimum is not None else self.maximum - value

    def met(self, value: float) -> bool:
        return self.margin(value) >= 0


@dataclass(frozen=True)
class Figure:
    where: str
    value: float
    unit: str


def number(value: float) -> str:
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


# specification rows

def read_rows(config: Path = CONFIG) -> list[Row]:
    """Every [[spec]] row of the included limits and then of the configuration, as the sign-off orders them."""
    config = Path(config)
    own = load(config)
    include = own.get("include")
    if include is not None and not isinstance(include, str):
        raise DatasheetError(f"{config}: include is no path: {include!r}")
    # the include is named from the project's root, one level above the configuration's folder
    tables = [load(config.parent.parent / include), own] if include else [own]

    rows, seen = [], set()
    for table in tables:
        for entry in table.get("spec", []):
            name = entry.get("name")
            bounds = [key for key in ("min", "max") if key in entry]
            if not isinstance(name, str) or len(bounds) != 1:
                raise DatasheetError(f"{config}: spec row {entry!r} needs a name and exactly one of min and max")
            limit = entry[bounds[0]]
            if isinstance(limit, bool) or not isinstance(limit, (int, float)):
                raise DatasheetError(f"{config}: row {name} has a limit that is no number: {limit!r}")
            if name in seen:
                raise DatasheetError(f"{config}: row {name} is given twice")
            seen.add(name)
            rows.append(Row(name, str(entry.get("unit", "")), float(limit) if bounds[0] == "min" else None,
                            float(limit) if bounds[0] == "max" else None, bool(entry.get("stretch", False)),
                            str(entry.get("about", name)), entry.get("samples")))
    if not rows:
        raise DatasheetError(f"{config} gives no spec row")
    return rows


def load(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


# figures of the run

def read_values(path: Path) -> dict[str, list[Figure]]:
    """The figures of spec/values.csv by row, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise DatasheetError(f"{path} ends within a line")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not the header {','.join(HEADER)}")
    found: dict[str, list[Figure]] = {}
    for place, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{place}: {len(fields)} fields, not {len(HEADER)}")
        name, where, value, unit, _ = fields
        if not name or not where:
            raise DatasheetError(f"{path}:{place}: no row or place")
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{place}: not a number: {value!r}") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"{path}:{place}: not a finite number: {value!r}")
        found.setdefault(name, []).append(Figure(where, figure, unit))
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def worst(row: Row, figures: list[Figure]) -> Figure:
    """The least figure of a row with a minimum, the greatest of one with a maximum; the first of equals."""
    if not figures:
        raise DatasheetError(f"row {row.name} has no figure")
    if any(figure.unit != row.unit for figure in figures):
        raise DatasheetError(f"row {row.name} is in {row.unit}, and the run gives "
                             f"{sorted({figure.unit for figure in figures})}")
    pick = min if row.minimum is not None else max
    return pick(figures, key=lambda figure: figure.value)


# table

def cells(row: Row, figures: list[Figure] | None) -> list[str]:
    if not figures:
        status = "not in the run (stretch)" if row.stretch else "not in the run"
        return [row.name, row.limit_text(), "", row.unit, "", "", status]
    found = worst(row, figures)
    status = "met" if row.met(found.value) else "missed"
    if row.stretch:
        status += " (stretch)"
    return [row.name, row.limit_text(), number(found.value), row.unit, found.where, number(row.margin(found.value)),
            status]


def table(rows: list[Row], values: dict[str, list[Figure]]) -> list[list[str]]:
    known = {row.name for row in rows}
    unknown = [name for name in values if name not in known]
    if unknown:
        raise DatasheetError(f"the run gives figures of rows that the specification does not have: {unknown}")
    return [cells(row, values.get(row.name)) for row in rows]


def markdown(lines: list[list[str]]) -> list[str]:
    return [f"| {' | '.join(COLUMNS)} |", f"|{'---|' * len(COLUMNS)}",
            *(f"| {' | '.join(line)} |" for line in lines)]


def report(rows: list[Row], values: dict[str, list[Figure]], run_commit: str, run_command: str) -> str:
    lines = [
        "# Datasheet specification table",
        "",
        f"Written by `{COMMAND} RUN_FOLDER --commit {run_commit} --run-command '{run_command}'` "
        f"(skysizer/benches/datasheet.py) from spec/values.csv of the sign-off run made by `{run_command}` at "
        f"commit {run_commit}. The limits are read from "
        "signoff/sram6t.toml and the locked specification it includes. The worst figure is the least over "
        "the run's corners for a row with a minimum and the greatest for a row with a maximum, and the margin "
        "is its distance from the limit on the passing side. A row that the run does not give is marked so.",
        "",
        *markdown(table(rows, values)),
    ]
    return "\n".join(lines) + "\n"


# intervals of the cycle against the rows that bound them

TIMING_COLUMNS = ["interval", "in the cycle", "row", "needed", "where", "spare"]


def intervals(timing: march.Timing) -> list[tuple[str, float, str]]:
    # WE is high exactly while WLEN is
    write = timing.wlen_off - timing.wlen_on
    return [
        ("PRE_N low (precharge)", timing.precharge + march.EDGE_NS, "tile_precharge_time"),
        ("WLEN falling to PRE_N falling (word line off)", timing.cycle - march.EDGE_NS - timing.wlen_off,
         "tile_word_line_off"),
        ("WE high (write of 0)", write, "write_pull_0"),
        ("WE high (write of 1)", write, "write_pull_1"),
        ("WLEN high (word line rise)", write, "word_line_rise"),
        ("SAE high (sense)", timing.sae_off - timing.sae_on, "sense_resolve_time"),
        ("SAE to Q taken (sense)", timing.cycle - timing.sample_before - timing.sae_on, "sense_resolve_time"),
    ]


def timing_table(rows: list[Row], values: dict[str, list[Figure]],
                 timing: march.Timing | None = None) -> list[list[str]]:
    timing = march.TIMINGS[march.CYCLE] if timing is None else timing
    lines = []
    for label, span, name in intervals(timing):
        row = named(rows, name)
        if row.maximum is None or row.unit != "ns":
            raise DatasheetError(f"row {name} is no greatest time in ns")
        needed = worst(row, figures_of(values, row))
        lines.append([label, number(span), name, number(needed.value), needed.where, number(span - needed.value)])
    return lines


# committed forms

def fragment(lines: list[list[str]], columns: list[str], run_commit: str) -> str:
    """A table as a csv-table for the datasheet to include."""
    text = [f".. written by {COMMAND} RUN_FOLDER --commit {run_commit} from spec/values.csv of the run; do not edit",
            "", ".. csv-table::", f"   :header: {', '.join(columns)}", ""]
    text += ["   " + ",".join(f'"{cell}"' for cell in line) for line in lines]
    return "\n".join(text) + "\n"


def split_markdown(text: str) -> list[list[str]]:
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError("the report holds no table")
    found = []
    for line in lines[:1] + lines[2:]:
        if not line.endswith("|"):
            raise DatasheetError(f"a line of the report's table is cut: {line!r}")
        found.append([cell.strip() for cell in line[1:-1].split("|")])
    return found


def split_fragment(text: str) -> list[list[str]]:
    lines = text.splitlines()
    head = [line for line in lines if line.strip().startswith(":header:")]
    if len(head) != 1:
        raise DatasheetError("the fragment has no single :header: line")
    found = [[cell.strip() for cell in head[0].split(":header:", 1)[1].split(",")]]
    body = [line.strip() for line in lines if line.startswith('   "')]
    if not body:
        raise DatasheetError("the fragment holds no row")
    for fields in csv.reader(body):
        found.append([cell.strip() for cell in fields])
    return found


def committed_table(text: str, kind: str = "markdown", columns: list[str] = COLUMNS) -> dict[str, list[str]]:
    """The lines of a committed table by their first cell."""
    lines = split_markdown(text) if kind == "markdown" else split_fragment(text)
    if lines[0] != columns:
        raise DatasheetError(f"the committed table has the columns {lines[0]}, not {columns}")
    found = {}
    for fields in lines[1:]:
        if len(fields) != len(columns):
            raise DatasheetError(f"{len(fields)} cells in the committed line {fields}, not {len(columns)}")
        if fields[0] in found:
            raise DatasheetError(f"the committed table gives row {fields[0]} twice")
        found[fields[0]] = fields
    return found


def compare(text: str, lines: list[list[str]], kind: str, columns: list[str]) -> None:
    committed = committed_table(text, kind, columns)
    expected = {line[0]: line for line in lines}
    problems = [f"row {name} is not in the report" for name in expected if name not in committed]
    problems += [f"row {name} of the report is not in the run's table" for name in committed if name not in expected]
    for name, line in expected.items():
        if name in committed and committed[name] != line:
            wrong = [f"{column} {got!r} where the run gives {want!r}"
                     for column, got, want in zip(columns, committed[name], line) if got != want]
            problems.append(f"row {name}: {', '.join(wrong)}")
    if problems:
        raise DatasheetError("the report differs from the run: " + "; ".join(problems))


def check(text: str, rows: list[Row], values: dict[str, list[Figure]], kind: str = "markdown") -> None:
    """Fails unless every row of the committed table gives exactly the run's worst figure, place and margin."""
    compare(text, table(rows, values), kind, COLUMNS)


def check_timing(text: str, rows: list[Row], values: dict[str, list[Figure]]) -> None:
    compare(text, timing_table(rows, values), "fragment", TIMING_COLUMNS)


# plots

def named(rows: list[Row], name: str) -> Row:
    for row in rows:
        if row.name == name:
            return row
    raise DatasheetError(f"the specification has no row {name}")


def figures_of(values: dict[str, list[Figure]], row: Row) -> list[Figure]:
    if not values.get(row.name):
        raise DatasheetError(f"the run gives no figure of row {row.name}")
    return values[row.name]


def plots(run: Path, folder: Path, rows: list[Row], values: dict[str, list[Figure]], run_commit: str,
          run_command: str) -> list[Path]:
    run, folder = Path(run), Path(folder)
    source = f"sign-off of {run_command} at {run_commit}"

    read = named(rows, "read_snm")
    corner = worst(read, figures_of(values, read))
    butterfly = datasheet_plots.butterfly(
        run / "spec" / "butterfly" / corner.where, corner.where, corner.value,
        f"{source}, spec/butterfly/{corner.where} (worst read SNM)", folder / "butterfly.png")

    window = datasheet_plots.march_window(
        run / "spec" / "march" / "tt", ROOT / "benches" / "march.sp",
        f"{source}, spec/march/tt/march.txt (50 ps step, control edges as the deck drives them)",
        folder / "march_window.png")

    spread = named(rows, "read_snm_3sigma")
    if not isinstance(spread.samples, int) or spread.samples < 2:
        raise DatasheetError(f"row {spread.name} gives no count of samples")
    # the run gives the mean less and plus three sigma; the row judges the lesser
    low = worst(spread, figures_of(values, spread))
    histogram = datasheet_plots.histogram(
        run / "spec" / "butterfly", spread.samples, low.value, spread.limit,
        f"{source}, spec/butterfly/tt_sample_1 to {spread.samples}", folder / "read_snm_samples.png")
    return [butterfly, window, histogram]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("run", type=Path, help="the sign-off folder of the run (build/signoff/sram6t)")
    parser.add_argument("--commit", required=True, help="the commit at which the run was made")
    parser.add_argument("--run-command", default="make signoff", help="the command that made the run")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    parser.add_argument("--check", action="store_true", help="compare the committed report with the run, write nothing")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        print(f"error: {args.commit!r} is no commit", file=sys.stderr)
        return 1
    try:
        rows = read_rows(args.config)
        values = read_values(args.run / VALUES)
        if args.check:
            checks = ((args.report, lambda text: check(text, rows, values)),
                      (args.plots / FRAGMENT, lambda text: check(text, rows, values, "fragment")),
                      (args.plots / TIMING_FRAGMENT, lambda text: check_timing(text, rows, values)))
            for path, judge in checks:
                if not path.is_file():
                    raise DatasheetError(f"{path} is missing")
                judge(path.read_text())
                print(f"{path} agrees with {args.run / VALUES}")
            return 0
        text = report(rows, values, args.commit, args.run_command)
        included = {FRAGMENT: fragment(table(rows, values), COLUMNS, args.commit),
                    TIMING_FRAGMENT: fragment(timing_table(rows, values), TIMING_COLUMNS, args.commit)}
        written = plots(args.run, args.plots, rows, values, args.commit, args.run_command)
    except (DatasheetError, datasheet_plots.PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.report.write_text(text)
    for name, content in included.items():
        (args.plots / name).write_text(content)
    for path in (args.report, *(args.plots / name for name in included), *written):
        print(f"wrote {path}")
    return 0
