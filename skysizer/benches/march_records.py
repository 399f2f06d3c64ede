"""Per-operation figures of a March run from the waveform that the deck writes with wrdata."""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

QUIESCENT_NS = 1.0
PIN = "pin"
BOND = "bond"
OUTPUTS = 16
# wrdata keeps nine digits, so a time near 1 us comes back up to 1 fs off the window's edge
TIME_TOLERANCE = 1e-15


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    """One operation's span of the run in seconds; a read also gives the time its Q word is taken
    and the word it must give (Q0 first)."""

    element: int
    address: int
    operation: str
    start: float
    stop: float
    sample: float | None = None
    expected: str | None = None

    def sample_misplaced(self) -> bool:
        if (self.sample is None) != (self.expected is None):
            return True
        return self.sample is not None and not self.start <= self.sample <= self.stop


@dataclass(frozen=True)
class Record:
    element: int
    address: int
    operation: str
    start: float
    stop: float
    pin_peak: float
    quiescent: float
    bond_peak: float
    read: str | None
    expected: str | None

    @property
    def read_error(self) -> bool:
        return self.read is not None and self.read != self.expected


@dataclass(frozen=True)
class Waveform:
    time: list[float]
    columns: dict[str, list[float]]

    def at(self, name: str, when: float) -> float:
        """Linear interpolation of one column at a time within the waveform."""
        time, values = self.time, self.columns[name]
        if time[-1] < when <= time[-1] + TIME_TOLERANCE:
            when = time[-1]
        if not time[0] <= when <= time[-1]:
            raise RecordError(f"{when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= when:
                low = middle
            else:
                high = middle
        if time[high] == time[low]:
            return values[high]
        share = (when - time[low]) / (time[high] - time[low])
        return values[low] + share * (values[high] - values[low])


def output_names(count: int = OUTPUTS) -> list[str]:
    return [f"v(q{bit})" for bit in range(count)]


def read_waveform(path: Path, needed=(PIN, BOND, *output_names())) -> Waveform:
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no waveform")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise RecordError(f"{path}: the first line is no header of time and unique vector names: {lines[0]!r}")
    missing = [name for name in needed if name not in names]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not a finite number: {line.strip()!r}")
        if rows and values[0] < rows[-1][0]:
            raise RecordError(f"{path}:{number}: time runs backwards")
        rows.append(values)

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waveform(columns.pop("time"), columns)


def check_windows(windows, waveform: Waveform) -> None:
    if not windows:
        raise RecordError("no operation to record")
    previous = None
    for window in windows:
        if window.stop - window.start < QUIESCENT_NS * 1e-9:
            raise RecordError(f"{describe(window)} is shorter than the {QUIESCENT_NS:g} ns of its quiescent mean")
        if previous is not None and window.start < previous.stop:
            raise RecordError(f"{describe(window)} starts before {describe(previous)} ends")
        if window.sample_misplaced():
            raise RecordError(f"{describe(window)} needs a sample time inside its window and an expected word, "
                              "both or neither")
        previous = window
    if waveform.time[0] > windows[0].start:
        raise RecordError(f"the waveform starts at {waveform.time[0]:g} s, after {describe(windows[0])} begins")
    if waveform.time[-1] < windows[-1].stop - TIME_TOLERANCE:
        raise RecordError(f"the waveform ends at {waveform.time[-1]:g} s, before {describe(windows[-1])} ends "
                          f"at {windows[-1].stop:g} s")


def describe(window: Window) -> str:
    return f"{window.operation} of element {window.element} on row {window.address}"


def mean(waveform: Waveform, name: str, start: float, stop: float) -> float:
    """Mean of a column from start to stop by the trapezoidal rule over the stored points, with the
    ends interpolated."""
    inside = [(time, value) for time, value in zip(waveform.time, waveform.columns[name]) if start < time < stop]
    points = [(start, waveform.at(name, start)), *inside, (stop, waveform.at(name, stop))]
    area = sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def peak(waveform: Waveform, name: str, start: float, stop: float) -> float:
    values = [value for time, value in zip(waveform.time, waveform.columns[name]) if start <= time <= stop]
    if not values:
        raise RecordError(f"no time point between {start:g} s and {stop:g} s")
    return max(abs(value) for value in values)


def word(waveform: Waveform, when: float, threshold: float, count: int = OUTPUTS) -> str:
    return "".join("1" if waveform.at(name, when) > threshold else "0" for name in output_names(count))


def records(path: Path, windows, threshold: float) -> list[Record]:
    """One record per window, in the windows' order."""
    windows = list(windows)
    waveform = read_waveform(path)
    check_windows(windows, waveform)
    found = []
    for window in windows:
        try:
            pin_peak = peak(waveform, PIN, window.start, window.stop)
        except RecordError:
            raise RecordError(f"{describe(window)} holds no time point of the waveform") from None
        quiescent = mean(waveform, PIN, window.stop - QUIESCENT_NS * 1e-9, window.stop)
        bond_peak = peak(waveform, BOND, window.start, window.stop)
        read = word(waveform, window.sample, threshold) if window.sample is not None else None
        found.append(Record(window.element, window.address, window.operation, window.start, window.stop,
                            pin_peak, quiescent, bond_peak, read, window.expected))
    return found


FIELDS = ("element", "address", "operation", "start_ns", "stop_ns", "pin_peak_ua", "quiescent_ua", "bond_peak_ua",
          "read", "expected")


def write_csv(found: list[Record], path: Path) -> Path:
    path = Path(path)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for record in found:
            writer.writerow([record.element, record.address, record.operation, f"{record.start * 1e9:g}",
                             f"{record.stop * 1e9:g}", f"{record.pin_peak * 1e6:.6g}",
                             f"{record.quiescent * 1e6:.6g}", f"{record.bond_peak * 1e6:.6g}",
                             record.read or "", record.expected or ""])
    return path
