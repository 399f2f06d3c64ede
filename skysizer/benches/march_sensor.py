"""Pin-current peaks of the package sweep as a current sensor of finite bandwidth would give them.

The waveforms are those that `make march-package` leaves in its run folders. Each
pin current is passed through a first-order low-pass of the given bandwidth, and each
operation's peak over its window is compared with that of the nominal package as
march_package compares the unfiltered ones. The largest current drawn into the pin
(the signed maximum, in place of the largest magnitude) is compared as well.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import march, march_package, march_records

BANDWIDTHS_HZ = (4e9, 2e9, 1e9, 0.5e9, 0.3e9)
REPORT = march.ROOT / "reports" / "march_sensor.md"
COMMAND = "python3 -m skysizer.march_sensor"
RECORDS = "records.csv"


class SensorError(ValueError):
    pass


def low_pass(time: list[float], values: list[float], bandwidth_hz: float) -> list[float]:
    """First-order low-pass of a piecewise-linear waveform, exact on each segment, starting settled."""
    if not bandwidth_hz > 0:
        raise SensorError(f"a sensor bandwidth of {bandwidth_hz:g} Hz is not positive")
    if len(time) != len(values) or len(time) < 2:
        raise SensorError("the waveform needs two or more points with one value each")
    tau = 1 / (2 * math.pi * bandwidth_hz)
    out = [values[0]]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        if step < 0:
            raise SensorError(f"time runs back at {time[index]:g} s")
        if step == 0:
            out.append(out[-1])
            continue
        slope = (values[index] - values[index - 1]) / step
        decay = math.exp(-step / tau)
        # the response to a ramp lags it by tau; the offset from that lagging line decays
        out.append(values[index] - tau * slope + (out[-1] - values[index - 1] + tau * slope) * decay)
    return out


@dataclass(frozen=True)
class Window:
    element: int
    address: int
    operation: str
    start: float
    stop: float


def read_windows(path: Path) -> list[Window]:
    path = Path(path)
    if not path.is_file():
        raise SensorError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                found.append(Window(int(row["element"]), int(row["address"]), row["operation"],
                                    float(row["start_ns"]) * 1e-9, float(row["stop_ns"]) * 1e-9))
            except (KeyError, TypeError, ValueError):
                raise SensorError(f"{path}: record not understood: {row}") from None
    if not found:
        raise SensorError(f"{path} holds no record")
    return found


def peaks(time, values, windows, signed: bool = False) -> list[float]:
    found = []
    for window in windows:
        inside = [value for moment, value in zip(time, values) if window.start <= moment <= window.stop]
        if not inside:
            raise SensorError(f"no point of the waveform lies in {window}")
        found.append(max(inside) if signed else max(abs(value) for value in inside))
    return found


def largest_move(nominal: list[float], variant: list[float], windows) -> tuple[float, Window]:
    if len(nominal) != len(variant) or not nominal:
        raise SensorError("the runs hold different counts of operations")
    moves = []
    for window, ours, theirs in zip(windows, nominal, variant):
        if not ours > 0:
            raise SensorError(f"{window}: the nominal peak is {ours:g} A, which gives no relative move")
        moves.append(((theirs - ours) / ours, window))
    return max(moves, key=lambda move: abs(move[0]))


def load(folder: Path) -> tuple[list[float], list[float], list[Window]]:
    waveform = march_records.read_waveform(Path(folder) / march.WAVEFORM, (march_records.PIN,))
    return waveform.time, waveform.columns[march_records.PIN], read_windows(Path(folder) / RECORDS)


def label(window: Window) -> str:
    return f"{window.operation}, element {window.element}, row {window.address}"


def analyse(folder: Path, bandwidths=BANDWIDTHS_HZ) -> list[list[str]]:
    """Rows of the report table: sensor, then per variant the largest move and the count within."""
    folder = Path(folder)
    names = ["nominal"] + [march_package.folder_name(package) for package in march_package.variants()]
    runs = {name: load(folder / name) for name in names}
    time, values, windows = runs["nominal"]
    for name, (_, _, theirs) in runs.items():
        if [(w.element, w.address, w.operation) for w in theirs] != \
                [(w.element, w.address, w.operation) for w in windows]:
            raise SensorError(f"{folder / name} holds other operations than the nominal run")
    sensors = [("ideal, largest magnitude", None, False), ("ideal, largest current drawn", None, True)]
    sensors += [(f"first order, {bandwidth / 1e9:g} GHz", bandwidth, False) for bandwidth in bandwidths]
    rows = []
    for title, bandwidth, signed in sensors:
        def sensed(name):
            time_, values_, windows_ = runs[name]
            shaped = values_ if bandwidth is None else low_pass(time_, values_, bandwidth)
            return peaks(time_, shaped, windows_, signed)
        nominal = sensed("nominal")
        worst, inside = (0.0, None), 0
        for name in names[1:]:
            move = largest_move(nominal, sensed(name), windows)
            inside += abs(move[0]) <= march_package.TOLERANCE + march_package.ROUNDING
            if abs(move[0]) > abs(worst[0]):
                worst = move
        rows.append([title, f"{100 * worst[0]:+.2f} %", label(worst[1]), f"{inside} of {len(names) - 1}"])
    return rows


def report(command: str, commit: str, rows) -> str:
    lines = [
        "# March package sweep through a current sensor",
        "",
        f"Made by `{command}` at commit {commit} from the waveforms of the run folders of "
        "`make march-package` (March package report). Each pin current passes through the sensor named, each "
        "operation's peak over its window is compared with the nominal package's, and the largest move over the "
        "eight variants is given with the count of variants that keep every peak within "
        f"{100 * march_package.TOLERANCE:g} %.",
        "",
        "| sensor | largest pin-peak move | operation | variants within |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.march_sensor")
    parser.add_argument("--folder", type=Path, default=march_package.FOLDER)
    parser.add_argument("--out", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        text = report(COMMAND, march_package.revision(), analyse(args.folder))
    except (SensorError, march_package.PackageError, march_records.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0
