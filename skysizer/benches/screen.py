"""The dynamic-current screen: a faulted March run judged against the fault-free run of the same job.

Detection follows the reference paper (Simulation Modeling and Testing of SRAMs
using Dynamic Current, section 2.3): iDDT when any operation's pin-current peak
lies 20 % or more above or below its fault-free value, IDDQ when any quiescent
current rises by 50 uA or more, and voltage when any read returns a wrong word.
"""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import march_description, march_records
from .march_description import Description, DescriptionError

PEAK_MOVE = 0.20
IDDQ_RISE_UA = 50.0
# records carry six significant digits, so a move of exactly 20 % or a rise of exactly
# 50 uA can divide or subtract out a few units in the last place short of the limit
ROUNDING = 1e-9
RECORDS = "records.csv"
OPERATIONS = ("w0", "w1", "r0", "r1")
ELEMENTS = range(1, 5)
ROWS = range(16)
WORD = 16

# fields of the description that must agree, and what a mismatch is called
AGREEING = (("corner", "corner"), ("step", "maximum time step"), ("base_sha256", "base netlist"),
            ("form", "March form"), ("background", "data background"), ("rows", "March rows"),
            ("part", "March slice"), ("cycle", "cycle"), ("timing", "control timing"),
            ("package", "package model"))


class ScreenError(ValueError):
    pass


# records

@dataclass(frozen=True)
class Key:
    """An operation's place in the March: its element, row, position within that row's element and name."""

    element: int
    address: int
    position: int
    operation: str

    def __str__(self) -> str:
        return f"{self.operation} (step {self.position}) of element {self.element} on row {self.address}"


def _number(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ScreenError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ScreenError(f"{where}: {name} {text!r} is not finite")
    return value


def _whole(text: str, name: str, allowed, where: str) -> int:
    if not text.isdigit() or int(text) not in allowed:
        raise ScreenError(f"{where}: {name} {text!r} is not one of {allowed.start} to {allowed.stop - 1}")
    return int(text)


def parse_record(fields: list[str], where: str) -> march_records.Record:
    if len(fields) != len(march_records.FIELDS):
        raise ScreenError(f"{where}: {len(fields)} fields, not {len(march_records.FIELDS)}")
    element, address, operation, start, stop, pin, quiescent, bond, read, expected = fields
    if operation not in OPERATIONS:
        raise ScreenError(f"{where}: no operation {operation!r}")
    start_ns, stop_ns = _number(start, "start_ns", where), _number(stop, "stop_ns", where)
    if stop_ns <= start_ns:
        raise ScreenError(f"{where}: the window ends at {stop} ns, not after its start at {start} ns")
    pin_ua = _number(pin, "pin_peak_ua", where)
    bond_ua = _number(bond, "bond_peak_ua", where)
    if pin_ua < 0 or bond_ua < 0:
        raise ScreenError(f"{where}: a peak is a magnitude and cannot be negative")
    words = [read, expected]
    if operation[0] == "r":
        if any(len(word) != WORD or set(word) - {"0", "1"} for word in words):
            raise ScreenError(f"{where}: a read needs its Q word and its expected word of {WORD} bits")
    elif any(words):
        raise ScreenError(f"{where}: a write carries no Q word")
    return march_records.Record(_whole(element, "element", ELEMENTS, where), _whole(address, "address", ROWS, where),
                                operation, start_ns * 1e-9, stop_ns * 1e-9, pin_ua * 1e-6,
                                _number(quiescent, "quiescent_ua", where) * 1e-6, bond_ua * 1e-6, read or None,
                                expected or None)


def keyed(records) -> dict[Key, march_records.Record]:
    """Records by key, numbering the operations of each element on each row in their order."""
    found, positions = {}, {}
    for record in records:
        group = (record.element, record.address)
        positions[group] = positions.get(group, 0) + 1
        found[Key(record.element, record.address, positions[group], record.operation)] = record
    return found


def read_records(path: Path) -> dict[Key, march_records.Record]:
    """The records of a records.csv written by march_records.write_csv; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise ScreenError(f"{path} is missing")
    text = path.read_text()
    if not text.endswith("\n"):
        raise ScreenError(f"{path} ends within a line, so it is truncated")
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(rows[0]) != march_records.FIELDS:
        raise ScreenError(f"{path}: the first line is not the header {','.join(march_records.FIELDS)}")
    if len(rows) < 2:
        raise ScreenError(f"{path} holds no record")
    records = [parse_record(fields, f"{path}:{number}") for number, fields in enumerate(rows[1:], 2)]
    for earlier, later in zip(records, records[1:]):
        if later.start < earlier.stop - march_records.TIME_TOLERANCE:
            raise ScreenError(f"{path}: {later.operation} on row {later.address} starts before the record before it "
                              "ends")
    return keyed(records)


# runs

@dataclass(frozen=True)
class Run:
    folder: Path
    description: Description
    records: dict[Key, march_records.Record]


def load_run(folder: Path) -> Run:
    """A March run folder: its records and the description written beside them."""
    folder = Path(folder)
    try:
        description = march_description.read(folder / march_description.NAME)
        held = march_description.digest(folder / RECORDS)
    except DescriptionError as error:
        raise ScreenError(str(error)) from None
    if held != description.records_sha256:
        raise ScreenError(f"{folder / RECORDS} is not the file that its run described (digest {held[:12]}, "
                          f"described {description.records_sha256[:12]})")
    records = read_records(folder / RECORDS)
    if len(records) != description.operations:
        raise ScreenError(f"{folder / RECORDS} holds {len(records)} records and its run made "
                          f"{description.operations}")
    return Run(folder, description, records)


def check_pair(golden: Run, faulted: Run) -> None:
    """Refuses two runs that were not made alike on the same base netlist."""
    ours, theirs = golden.description, faulted.description
    if ours.fault is not None or ours.netlist_sha256 != ours.base_sha256:
        raise ScreenError(f"{golden.folder} ran on a faulted netlist ({ours.fault}), so it is no fault-free run")
    if theirs.fault is None or theirs.netlist_sha256 == theirs.base_sha256:
        raise ScreenError(f"{faulted.folder} ran on a netlist that carries no fault")
    for name, label in AGREEING:
        if getattr(ours, name) != getattr(theirs, name):
            raise ScreenError(f"the runs differ in {label}: {getattr(ours, name)} in {golden.folder} and "
                              f"{getattr(theirs, name)} in {faulted.folder}")
    missing = sorted(set(golden.records) - set(faulted.records), key=str)
    extra = sorted(set(faulted.records) - set(golden.records), key=str)
    if missing or extra:
        raise ScreenError(f"the runs differ in operation keys: {len(missing)} only in {golden.folder} "
                          f"({', '.join(map(str, missing[:3]))}), {len(extra)} only in {faulted.folder} "
                          f"({', '.join(map(str, extra[:3]))})")
    if list(golden.records) != list(faulted.records):
        raise ScreenError("the runs hold the same operations in a different order")
    wrong = [key for key, record in golden.records.items() if record.read_error]
    if wrong:
        raise ScreenError(f"the fault-free run {golden.folder} reads a wrong word in {wrong[0]}")


# verdict

@dataclass(frozen=True)
class Move:
    key: Key
    golden_ua: float
    faulted_ua: float

    @property
    def relative(self) -> float:
        return (self.faulted_ua - self.golden_ua) / self.golden_ua

    @property
    def rise_ua(self) -> float:
        return self.faulted_ua - self.golden_ua


@dataclass(frozen=True)
class Verdict:
    fault: str
    peak: Move
    quiescent: Move
    wrong_reads: int

    @property
    def iddt(self) -> bool:
        return abs(self.peak.relative) >= PEAK_MOVE - ROUNDING

    @property
    def iddq(self) -> bool:
        return self.quiescent.rise_ua >= IDDQ_RISE_UA - ROUNDING

    @property
    def voltage(self) -> bool:
        return self.wrong_reads > 0

    def line(self) -> str:
        flags = ", ".join(f"{name} {'yes' if flag else 'no'}"
                          for name, flag in (("iddt", self.iddt), ("iddq", self.iddq), ("voltage", self.voltage)))
        return (f"{self.fault}: {flags}; largest peak move {100 * self.peak.relative:+.1f} % on {self.peak.key} "
                f"({self.peak.golden_ua:.1f} to {self.peak.faulted_ua:.1f} uA); largest quiescent rise "
                f"{self.quiescent.rise_ua:+.2f} uA on {self.quiescent.key}; {self.wrong_reads} wrong reads")


def judge(golden: Run, faulted: Run) -> Verdict:
    check_pair(golden, faulted)
    peaks, quiescents = [], []
    for key, ours in golden.records.items():
        theirs = faulted.records[key]
        if ours.pin_peak <= 0:
            raise ScreenError(f"{key} has no fault-free pin-current peak to move from")
        peaks.append(Move(key, ours.pin_peak * 1e6, theirs.pin_peak * 1e6))
        quiescents.append(Move(key, ours.quiescent * 1e6, theirs.quiescent * 1e6))
    wrong = sum(record.read_error for record in faulted.records.values())
    return Verdict(faulted.description.fault, max(peaks, key=lambda move: abs(move.relative)),
                   max(quiescents, key=lambda move: move.rise_ua), wrong)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m skysizer.screen")
    parser.add_argument("golden", type=Path, help="run folder of the fault-free March")
    parser.add_argument("faulted", type=Path, nargs="+", help="run folders of faulted copies")
    args = parser.parse_args(argv)

    try:
        golden = load_run(args.golden)
        verdicts = [judge(golden, load_run(folder)) for folder in args.faulted]
    except ScreenError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for verdict in verdicts:
        print(verdict.line())
    return 0
