import re
import shutil
import subprocess
from pathlib import Path

import pytest

from skysizer.benches import march, reduce

ROOT = Path(__file__).resolve().parents[1]
REDUCED = Path("build/reduced/sram6t_16x16.spice")


def copy_with(tmp_path: Path, patch: str) -> Path:
    """A copy of the committed tree with one fault patch applied, as the sign-off makes it."""
    for tool in ("git", "patch", "make", "signoff"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH")
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    copy = tmp_path / "copy"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy


def fault_build(copy: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "fault-build"], cwd=copy, capture_output=True, text=True, timeout=900)


def test_faulted_cell_reaches_the_reduced_netlist(tmp_path):
    copy = copy_with(tmp_path, "access_widened.patch")
    width = re.search(r"to (0\.\d+) um", (ROOT / "tests" / "faults" / "access_widened.patch").read_text())
    assert width, "the patch names no access width"
    done = fault_build(copy)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = reduce.parse((copy / REDUCED).read_text())
    access = [device for device in netlist.devices
              if device.nodes[1].startswith("wl") and "sg13_lv_nmos" in device.rest]
    assert len(access) == 512
    assert {word for device in access for word in device.rest if word.startswith("w=")} == {f"w={width[1]}u"}


def pulldown_sources(netlist: reduce.Netlist) -> dict[tuple[str, str], str]:
    """The node on the far side from Q or QB of each pull-down, by cell and gate."""
    found = {}
    for device in netlist.devices:
        drain, gate, source, _ = device.nodes
        cell = re.fullmatch(r"x(r\d+c\d+)_(qb?)", gate)
        if cell and "sg13_lv_nmos" in device.rest:
            storage = {f"x{cell[1]}_q", f"x{cell[1]}_qb"}
            assert len({drain, source} & storage) == 1, device
            found[cell[1], cell[2]] = source if drain in storage else drain
    return found


def test_opened_pulldown_reaches_the_reduced_netlist(tmp_path):
    name = f"r{march.load_addresses('short')[0]}c7"
    assert f"pull-down PDL of cell {name} " in (ROOT / "tests" / "faults" / "pulldown_open.patch").read_text()
    copy = copy_with(tmp_path, "pulldown_open.patch")
    done = fault_build(copy)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = reduce.parse((copy / REDUCED).read_text())

    # PDL's gate is QB; its source is a node of its own
    sources = pulldown_sources(netlist)
    assert len(sources) == 512
    opened = sources.pop((name, "qb"))
    assert opened == f"x{name}_pdl_source"
    assert sum(device.nodes.count(opened) for device in netlist.devices) == 1
    assert not [resistor for resistor in netlist.resistors if opened in resistor[:2]]
    assert {reduce.net_of(node) for node in sources.values()} == {"VSS"}


def test_unmatched_layout_leaves_no_netlist_behind(tmp_path):
    copy = copy_with(tmp_path, "bitline_wordline_short.patch")
    stale = copy / REDUCED
    stale.parent.mkdir(parents=True)
    stale.write_text("* a reduced netlist of the clean tile\n")
    done = fault_build(copy)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "does not match the schematic" in done.stdout + done.stderr
    assert not stale.exists()
    assert not (copy / "build" / "extracted" / "sram6t_16x16.spice").exists()
