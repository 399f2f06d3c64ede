"""The description of one March run, written as run.json beside its records.csv.

The screen compares a faulted run with the fault-free run of the same job only when
their descriptions agree. A faulted netlist names in its head the digest of the
fault-free netlist that the fault was applied to, so both runs can be checked to rest
on the same base netlist.
"""

from __future__ import annotations

import hashlib
import json
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

NAME = "run.json"
FAULT_MARK = "* fault "
FAULT_LINE = re.compile(r"^\* fault (\S+) \(([^)]*)\) on base sha256 ([0-9a-f]{64})$")


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Description:
    corner: str
    step: str
    form: str
    background: str
    rows: tuple[int, ...]
    part: tuple[int, int]
    cycle: str
    timing: dict
    package: dict
    netlist_sha256: str
    base_sha256: str
    fault: str | None
    operations: int
    records_sha256: str

    def to_json(self) -> str:
        found = asdict(self)
        found["rows"], found["part"] = list(self.rows), list(self.part)
        return json.dumps(found, indent=1, sort_keys=True) + "\n"


def digest(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def netlist_origin(path: Path) -> tuple[str, str, str | None]:
    """(digest of the netlist, digest of its fault-free base, fault name or None)."""
    own = digest(path)
    marks = [line for line in Path(path).read_text().splitlines() if line.startswith(FAULT_MARK)]
    if not marks:
        return own, own, None
    if len(marks) > 1:
        raise DescriptionError(f"{path} names {len(marks)} faults; a faulted copy carries exactly one")
    match = FAULT_LINE.match(marks[0])
    if not match:
        raise DescriptionError(f"{path}: fault line not understood: {marks[0]!r}")
    return own, match[3], match[1]


def describe(netlist: Path, records: Path, corner: str, step: str, form: str, background: str, rows, part,
             cycle: str, timing, package, operations: int) -> Description:
    own, base, fault = netlist_origin(netlist)
    return Description(corner, step, form, background, tuple(rows), tuple(part), cycle, asdict(timing),
                       asdict(package), own, base, fault, operations, digest(records))


def write(description: Description, path: Path) -> Path:
    path = Path(path)
    path.write_text(description.to_json())
    return path


def read(path: Path) -> Description:
    path = Path(path)
    if not path.is_file():
        raise DescriptionError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DescriptionError(f"{path} is not JSON: {error}") from None
    names = {field.name for field in fields(Description)}
    if not isinstance(found, dict) or set(found) != names:
        given = set(found) if isinstance(found, dict) else set()
        raise DescriptionError(f"{path}: fields missing {sorted(names - given)}, unknown {sorted(given - names)}")
    text = ("corner", "step", "form", "background", "cycle", "netlist_sha256", "base_sha256", "records_sha256")
    for name in text:
        if not isinstance(found[name], str) or not found[name]:
            raise DescriptionError(f"{path}: {name} is not a text")
    if found["fault"] is not None and not isinstance(found["fault"], str):
        raise DescriptionError(f"{path}: fault is neither null nor a name")
    whole = [found["operations"], *(found["rows"] or []), *(found["part"] or [])]
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in whole) \
            or not isinstance(found["rows"], list) or not isinstance(found["part"], list) or len(found["part"]) != 2:
        raise DescriptionError(f"{path}: operations, rows and part must be whole numbers")
    if not isinstance(found["timing"], dict) or not isinstance(found["package"], dict):
        raise DescriptionError(f"{path}: timing and package must be tables")
    found["rows"], found["part"] = tuple(found["rows"]), tuple(found["part"])
    return Description(**found)
