"""Mismatch statistics of the bitcell margins from the sample runs of signoff sim."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/sram6t.limits.toml"
CONFIG = "signoff/sram6t.toml"
CELL = "sram6t_cell"
CORNER = "tt"
SIGMA_ROW = "cell_read_snm_3sigma"

FIGURE_LINE = re.compile(r"\s*(\w+)\s*=(.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf|infinity)", re.IGNORECASE)
SAMPLE = re.compile(rf"{CORNER}_sample_(.*)")


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    log: str
    row: str
    title: str


FIGURES = (
    Figure("hold_snm_mv", "cell_butterfly", "post.log", "cell_hold_snm", "hold SNM"),
    Figure("read_snm_mv", "cell_butterfly", "post.log", "cell_read_snm", "read SNM"),
    Figure("margin_mv", "cell_write", "run.log", "cell_write_margin", "write margin"),
)


@dataclass(frozen=True)
class Spread:
    """Sigma is the sample standard deviation, with N - 1 in the denominator."""

    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int
    best: float
    best_sample: int

    @property
    def three_sigma(self) -> float:
        return self.mean - 3 * self.sigma


@dataclass(frozen=True)
class Limits:
    per_sample: dict[str, float]
    three_sigma: float
    three_sigma_samples: int | None


@dataclass(frozen=True)
class Run:
    samples: dict[str, dict[int, float]]
    nominal: dict[str, float | None]
    netlist: str


# run folders

def read_figures(path: Path, names: list[str]) -> dict[str, float]:
    if not path.is_file():
        raise RunError(f"{path}: no such file")

    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        if name in found:
            raise RunError(f"{path}:{number}: {name} is printed a second time")
        if not NUMBER.fullmatch(text):
            raise RunError(f"{path}:{number}: cannot read {name} from {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is {text}, not a finite number")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return found


def sample_folders(bench: Path, samples: int) -> dict[int, Path]:
    if not bench.is_dir():
        raise RunError(f"{bench}: no such folder")

    folders = {}
    for entry in bench.iterdir():
        match = SAMPLE.fullmatch(entry.name)
        if not match:
            continue
        if not re.fullmatch(r"[1-9][0-9]*", match[1]):
            raise RunError(f"{entry}: {match[1]!r} is no sample number")
        if not entry.is_dir():
            raise RunError(f"{entry}: not a folder")
        folders[int(match[1])] = entry

    asked = set(range(1, samples + 1))
    missing, extra = sorted(asked - folders.keys()), sorted(folders.keys() - asked)
    if missing or extra:
        gaps = [f"{_listed(missing)} missing"] if missing else []
        gaps += [f"{_listed(extra)} beyond the asked samples"] if extra else []
        raise RunError(f"{bench}: {len(folders)} sample folders where {samples} were asked, {' and '.join(gaps)}")
    return dict(sorted(folders.items()))


def _listed(numbers: list[int]) -> str:
    names = ", ".join(f"{CORNER}_sample_{number}" for number in numbers[:5])
    return names + (f" and {len(numbers) - 5} more" if len(numbers) > 5 else "")


def netlist_of(folder: Path) -> str:
    path = folder / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = {line.strip() for line in path.read_text(errors="replace").splitlines()}
    if f"* {CELL}, extracted by Magic" in lines:
        return "extracted"
    if f"* {CELL}" in lines:
        return "schematic"
    raise RunError(f"{path}: does not say whether {CELL} is extracted or the schematic")


def read_run(folder: Path, samples: int) -> Run:
    spec = Path(folder) / "spec"
    benches = {}
    for figure in FIGURES:
        benches.setdefault(figure.bench, []).append(figure)

    values = {figure.name: {} for figure in FIGURES}
    nominal = {figure.name: None for figure in FIGURES}
    netlists = {}
    for bench, figures in benches.items():
        names = [figure.name for figure in figures]
        log = figures[0].log
        for number, sample in sample_folders(spec / bench, samples).items():
            netlists[sample] = netlist_of(sample)
            for name, value in read_figures(sample / log, names).items():
                values[name][number] = value

        # the nominal run is optional, but one that is there must read
        plain = spec / bench / CORNER
        if plain.exists():
            netlists[plain] = netlist_of(plain)
            nominal.update(read_figures(plain / log, names))

    kinds = set(netlists.values())
    if len(kinds) != 1:
        schematic = sorted(str(path) for path, kind in netlists.items() if kind == "schematic")
        raise RunError(f"the runs mix extracted and schematic netlists, for example {schematic[0]}")
    return Run(values, nominal, kinds.pop())


# statistics and limits

def spread(values: dict[int, float]) -> Spread:
    if len(values) < 2:
        raise RunError(f"{len(values)} samples, too few for a sigma")
    numbers = sorted(values)
    data = np.array([values[number] for number in numbers])
    # argmin and argmax take the first of equal values, so a tie goes to the lower sample number
    least, greatest = int(np.argmin(data)), int(np.argmax(data))
    return Spread(len(data), float(data.mean()), float(data.std(ddof=1)),
                  float(data[least]), numbers[least], float(data[greatest]), numbers[greatest])


def _row(rows: list[dict], name: str, figure: str, path: Path) -> dict:
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} spec rows named {name} where exactly one was expected")
    row = found[0]
    if row.get("figure") != figure:
        raise RunError(f"{path}: row {name} judges {row.get('figure')!r}, not {figure}")
    if "max" in row or isinstance(row.get("min"), bool) or not isinstance(row.get("min"), (int, float)):
        raise RunError(f"{path}: row {name} has no lone numeric min")
    if "corners" in row and CORNER not in row["corners"]:
        raise RunError(f"{path}: row {name} is not set at corner {CORNER}")
    return row


def read_limits(path: Path) -> Limits:
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None

    per_sample = {figure.name: float(_row(rows, figure.row, f"{figure.bench}.{figure.name}", path)["min"])
                  for figure in FIGURES}
    sigma = _row(rows, SIGMA_ROW, "cell_butterfly.read_snm_mv", path)
    if sigma.get("statistic") != "3sigma":
        raise RunError(f"{path}: row {SIGMA_ROW} has statistic {sigma.get('statistic')!r}, not '3sigma'")
    return Limits(per_sample, float(sigma["min"]), sigma.get("samples"))


# report

def revision(out: Path) -> tuple[str, bool]:
    # The report itself is left out of the dirty check, because an earlier
    # report at the same path would otherwise mark every later run dirty.
    status = ["git", "status", "--porcelain"]
    try:
        status += ["--", ".", f":(exclude){Path(out).resolve().relative_to(ROOT)}"]
    except ValueError:
        pass
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changes = subprocess.run(status, cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or str(error)
        raise RunError(f"git in {ROOT}: {detail.strip()}") from None
    return commit.stdout.strip(), bool(changes.stdout.strip())


def _mv(value: float | None) -> str:
    return "not run" if value is None else f"{value:.2f}"


def report(run: Run, limits: Limits, samples: int, command: str, commit: str, dirty: bool) -> str:
    spreads = {figure.name: spread(run.samples[figure.name]) for figure in FIGURES}
    below = {figure.name: sum(value < limits.per_sample[figure.name] for value in run.samples[figure.name].values())
             for figure in FIGURES}
    tree = "with uncommitted changes" if dirty else "with a clean tree"

    lines = [
        "# Mismatch of the bitcell margins",
        "",
        f"The {run.netlist} netlist of `{CELL}` was simulated with {samples} mismatch samples at corner {CORNER}, "
        f"using `{command}`. The project was at commit {commit} {tree} when the report was written. "
        "Sigma is the sample standard deviation (N - 1 in the denominator), and the nominal figure comes from "
        f"the run of corner {CORNER} without mismatch.",
        "",
        "| figure | limit | nominal (mV) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | worst (mV) | best (mV) | samples below limit |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for figure in FIGURES:
        result = spreads[figure.name]
        limit = f"at least {limits.per_sample[figure.name]:g} mV per sample"
        if figure.name == "read_snm_mv":
            limit += f", at least {limits.three_sigma:g} mV at mean - 3 sigma"
        lines.append(
            f"| {figure.title} | {limit} | {_mv(run.nominal[figure.name])} | {result.mean:.2f} | {result.sigma:.2f} | "
            f"{result.three_sigma:.2f} | {result.worst:.2f} (sample {result.worst_sample}) | "
            f"{result.best:.2f} (sample {result.best_sample}) | {below[figure.name]} |")
    lines.append("")

    findings = []
    for figure in FIGURES:
        if below[figure.name]:
            result = spreads[figure.name]
            findings.append(f"{below[figure.name]} of {samples} samples miss the {figure.title} limit of "
                            f"{limits.per_sample[figure.name]:g} mV, and the worst is sample {result.worst_sample} "
                            f"at {result.worst:.2f} mV.")
    if not findings:
        findings.append("Every sample meets the limits per sample.")
    read = spreads["read_snm_mv"]
    verdict = "meets" if read.three_sigma >= limits.three_sigma else "misses"
    findings.append(f"The read SNM mean minus three sigma is {read.three_sigma:.2f} mV, which {verdict} the "
                    f"{limits.three_sigma:g} mV of `{SIGMA_ROW}`.")
    if limits.three_sigma_samples is not None and limits.three_sigma_samples != samples:
        findings.append(f"The sign-off judges that row on {limits.three_sigma_samples} samples.")
    lines.append(" ".join(findings))
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.mc", description="mismatch report of the bitcell margins")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples asked of signoff sim, at least 2")
    parser.add_argument("--out", type=Path, required=True, help="Markdown report to write")
    parser.add_argument("--limits", type=Path, default=LIMITS, help=f"specification (default {LIMITS.relative_to(ROOT)})")
    parser.add_argument("--command", help="signoff sim command line for the report (default that of make mc, less -j)")
    arguments = parser.parse_args(argv)

    command = arguments.command or (f"signoff sim {CONFIG} cell_butterfly cell_write --corner {CORNER} "
                                    f"--samples {arguments.samples} --out {arguments.folder}")
    try:
        if arguments.samples < 2:
            raise RunError(f"--samples {arguments.samples}: a sigma needs at least 2 samples")
        limits = read_limits(arguments.limits)
        run = read_run(arguments.folder, arguments.samples)
        commit, dirty = revision(arguments.out)
        text = report(run, limits, arguments.samples, command, commit, dirty)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
