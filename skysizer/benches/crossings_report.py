"""reports/crossings.md from the verdicts of make crossings. The section under ANALYSIS is written by
hand and kept from the report that stands."""

from __future__ import annotations

from collections import defaultdict
from pathlib import Path

from . import crossings

ANALYSIS = "## Analysis of the misses"
NAMES = {
    "sram6t_cell": "Bitcell",
    "sram6t_precharge": "Precharge",
    "sram6t_write_driver": "Write driver",
    "sram6t_sense_amp": "Sense amplifier",
    "sram6t_row_decoder": "Row decoder",
    "sram6t_16x16": "Tile",
}
OPERATIONS = ("w0", "r0", "w1", "r1")


def kept_analysis(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        return ""
    text = path.read_text()
    start = text.find(f"\n{ANALYSIS}\n")
    if start < 0:
        return ""
    rest = text[start + 1:]
    end = rest.find("\n## ", len(ANALYSIS))
    return (rest if end < 0 else rest[:end + 1]).rstrip("\n") + "\n"


def figure(value: float | None) -> str:
    if value is None:
        return "none"
    return f"{value:.4g}"


def cell_text(case: crossings.Case) -> str:
    marks = {"met": "", "not judged": " (not judged)", "missed": " (**missed**)", "missed, listed": " (missed, listed)",
             "no figure": " (**no figure**)", "no figure, listed": " (no figure, listed)"}
    return figure(case.value) + marks[case.status]


def crossing_table(found) -> list[str]:
    lines = ["| crossing | process | temperature (C) | VDD (V) | VDD_CELL (V) | bypass (fF) | bond wire (nH) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for crossing in found:
        values = crossing.parameters
        bypass = f"{float(values['cbypass']) * 1e15:g}" if crossing.package else "500"
        bond = f"{float(values['lbond']) * 1e9:g}" if crossing.package else "1"
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.temp:g} | {crossing.vdd:g} | "
                     f"{crossing.vdd_cell:g} | {bypass} | {bond} |")
    return lines


def block_tables(found, rows, judged) -> list[str]:
    by_key = {(case.row.name, case.crossing): case for case in judged}
    lines = []
    for cell in dict.fromkeys(crossings.BENCHES.values()):
        ours = [row for row in rows if crossings.BENCHES[row.bench] == cell]
        columns = [row for row in ours if any(key[0] == row.name for key in by_key)]
        if not columns:
            continue
        lines += ["", f"### {NAMES.get(cell, cell)} ({cell})", ""]
        lines += ["| row | figure | limit | unit | judged |", "| --- | --- | --- | --- | --- |"]
        lines += [f"| {row.name} | {row.figure} | {row.limit()} | {row.unit} | {'yes' if row.judged else 'no'} |"
                  for row in columns]
        lines += ["", "| crossing | " + " | ".join(row.name for row in columns) + " |",
                  "| --- |" + " --- |" * len(columns)]
        for crossing in found:
            present = [by_key.get((row.name, crossing.name)) for row in columns]
            if not any(present):
                continue
            lines.append(f"| {crossing.name} | " + " | ".join("" if case is None else cell_text(case)
                                                               for case in present) + " |")
    return lines


def package_table(package) -> list[str]:
    if not package:
        return []
    lines = ["", "## Package", "",
             "The short March at each package crossing against the run at the specification corner of the same "
             "process, temperature and supply with the nominal package (0.1 ohm, 1 nH and 500 fF), from the same "
             "job. Pin-current peaks are the largest magnitude through the VDD_CELL pin over each operation, taken "
             "from the sign-off deck's waveform at its 50 ps maximum step, so they lie up to 7 % off those at 5 ps "
             "(tile note, section Package and time step). A move is the largest change of one operation's peak "
             "against the reference run.", "",
             "| crossing | reference | read errors | " + " | ".join(f"{name} pin peak (uA)" for name in OPERATIONS)
             + " | largest pin-peak move | operation | largest bond-wire peak move | operation |",
             "| --- | --- | --- |" + " --- |" * len(OPERATIONS) + " --- | --- | --- | --- |"]
    for case in package:
        if case.comparison is None:
            lines.append(f"| {case.crossing.name} | {case.reference} | none |" + " |" * len(OPERATIONS)
                         + f" {case.problem} | | | |")
            continue
        peaks = " | ".join(f"{case.peaks_ua[name]:.1f}" if name in case.peaks_ua else "" for name in OPERATIONS)
        pin, bond = case.comparison.pin, case.comparison.bond
        lines.append(f"| {case.crossing.name} | {case.reference} | {case.read_errors} | {peaks} | "
                     f"{pin.pin * 100:+.2f} % | {pin.label} | {bond.bond * 100:+.2f} % | {bond.label} |")
    return lines


def split_table(split) -> list[str]:
    if not split:
        return []
    lines = ["", "## Split supply against the table model", "",
             "The read SNM of the bitcell's schematic in ngspice (`signoff sim signoff/crossings.toml cell_butterfly "
             "--schematic`) at each split-supply crossing, against the table model (skysizer.sizing.cellmodel) with "
             "VDD_CELL on the cell and VDD on the word line and the bit lines, and against the same model with the two "
             "supplies exchanged. The model must lie within the agreement check's 5 mV of ngspice, and the exchanged "
             "model must not, so a swapped supply in either the decks or the model fails the target.", "",
             "| crossing | VDD (V) | VDD_CELL (V) | ngspice, schematic (mV) | model (mV) | gap (mV) | "
             "model, supplies exchanged (mV) | result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for case in split:
        gap = "" if case.spice_mv is None else f"{case.model_mv - case.spice_mv:+.1f}"
        lines.append(f"| {case.crossing.name} | {case.crossing.vdd:g} | {case.crossing.vdd_cell:g} | "
                     f"{figure(case.spice_mv)} | {case.model_mv:.1f} | {gap} | {case.swapped_mv:.1f} | "
                     f"{case.problem or 'agrees, exchange caught'} |")
    return lines


def misses(judged) -> list[str]:
    missed = [case for case in judged if case.status.startswith(("missed", "no figure"))]
    lines = ["", "## Misses", ""]
    if not missed:
        return lines + ["Every judged case is met."]
    lines += ["| row | crossing | figure | limit | unit | listed in signoff/crossings.misses |",
              "| --- | --- | --- | --- | --- | --- |"]
    for case in missed:
        listed = "yes" if case.listed else "no"
        lines.append(f"| {case.row.name} | {case.crossing} | {figure(case.value)} | {case.row.limit()} | "
                     f"{case.row.unit} | {listed} |")
    return lines


def cost_table(tasks, costs, jobs) -> list[str]:
    spent = defaultdict(list)
    for task, record in costs.items():
        spent[task.bench + (" (schematic)" if task.schematic else "")].append(record["cpu_s"])
    total = sum(record["cpu_s"] for record in costs.values())
    lines = ["", "## Runs", "",
             f"{len(costs)} of {len(tasks)} runs have a record, {total / 3600:.2f} CPU hours in all, the last of them "
             f"in a pool of {jobs} workers. CPU time is that of the signoff sim process and its children, which "
             "includes the extraction of the cells that each run needs.", "",
             "| bench | runs | CPU s a run, least | CPU s a run, greatest |", "| --- | --- | --- | --- |"]
    for bench, values in spent.items():
        lines.append(f"| {bench} | {len(values)} | {min(values):.0f} | {max(values):.0f} |")
    failed = [task for task, record in costs.items() if record["returncode"] != 0]
    if failed:
        lines += ["", "signoff sim exited non-zero for: " + ", ".join(f"{task.bench} at {task.corner}"
                                                                      for task in failed) + "."]
    return lines


def report(command, commit, config, found, rows, judged, package, split, tasks, costs, jobs,
           existing: Path | None = None, note: str = "") -> str:
    config = Path(config)
    shown = config.relative_to(crossings.ROOT) if config.is_relative_to(crossings.ROOT) else config
    lines = [
        "# Crossings of the specification's ranges", "",
        f"Made by `{command}` (python3 -m skysizer.crossings) at commit {commit}. This file is written by that "
        f"command, except the section {ANALYSIS[3:]}, which is written by hand and kept." + (f" {note}" if note else ""), "",
        f"Every block's shortest bench ran through `signoff sim {shown} BENCH --corner CROSSING --samples 0 -j 1` "
        "on the extracted netlists, the tile's on the reduced R and C netlist, with the limits of "
        "signoff/sram6t.limits.toml and signoff/sram6t.toml. The crossings are corners of the configuration. VDD "
        "is the corner's vdd. VDD_CELL is the deck parameter vdd_cell, which follows vdd unless the corner sets it, "
        "and the package model is set by the March deck's parameters cbypass and lbond. A row that the "
        "specification sets at named corners only is shown and not judged, except a row that counts cells out of "
        "their set state. The mismatch rows are not run.", "",
        "## Crossings", "", *crossing_table(found), "",
        "## Figures by block",
        *block_tables(found, rows, judged),
        *package_table(package),
        *split_table(split),
        *misses(judged),
        *cost_table(tasks, costs, jobs),
    ]
    text = "\n".join(lines) + "\n"
    analysis = kept_analysis(existing if existing is not None else crossings.ROOT / "reports" / "crossings.md")
    return text + ("\n" + analysis if analysis else "")
