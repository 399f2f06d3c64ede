import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import ngspice_run
from skysizer import netlist
from skysizer.cells import bitcell
from skysizer.sizing import cell_sizes, cellmodel, snm, tables

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/access_widened.patch"
ACCESS = re.compile(r'^\+\s*Device\("(PG[LR])",\s*NMOS,(?:\s*"\w+",){4}\s*([0-9.]+),', re.M)


def patched_width():
    text = PATCH.read_text()
    widths = dict(ACCESS.findall(text))
    assert set(widths) == {"PGL", "PGR"}, f"the patch sets no width of {'/'.join({'PGL', 'PGR'} - set(widths))}"
    assert widths["PGL"] == widths["PGR"], widths
    return float(widths["PGL"])


def test_patch_header_names_width_corner_and_snm():
    header = PATCH.read_text().split("\n--- ", 1)[0]
    width = patched_width()
    assert "deliberate test bug" in header.lower()
    assert f"{width:g} um" in header
    assert "ff 125 C" in header
    assert re.search(r"read SNM of \d+(\.\d+)? mV", header)


def test_patch_changes_the_access_widths_and_nothing_else(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    shutil.copytree(ROOT / "skysizer", tmp_path / "skysizer", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "data").mkdir()
    shutil.copy(ROOT / "data" / "sizes.toml", tmp_path / "data" / "sizes.toml")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    script = "from skysizer import netlist; from skysizer.cells import bitcell; print(netlist.spice_text(bitcell.bitcell()))"
    patched = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                             env=os.environ | {"PYTHONPATH": str(tmp_path)})
    assert patched.returncode == 0, patched.stderr
    sizes = dataclasses.replace(cell_sizes.read_sizes(), pg_w=patched_width())
    assert patched.stdout == netlist.spice_text(bitcell.bitcell(sizes)) + "\n"


def test_read_snm_at_ff_125_with_the_patched_width(tmp_path):
    width = patched_width()
    assert width > cell_sizes.read_sizes().pd_w

    cell = bitcell.bitcell(dataclasses.replace(cell_sizes.read_sizes(), pg_w=width))
    log = ngspice_run(ROOT / "benches/cell_butterfly.sp", tmp_path, corner="ff", temp=125, cell=cell)
    assert f"w={width:.3f}u" in (tmp_path / "sram6t_cell.spice").read_text()
    assert "TEMP = 125" in log
    assert not re.search(r"(?im)^\s*error", log), log

    read = snm.butterfly(tmp_path, "read", 1.2)
    assert 0.060 < read.snm < 0.120, read
    assert read.q_low == pytest.approx(read.q_high, abs=0.002)


def test_table_model_puts_the_patched_width_near_90_mv_at_the_binding_corner():
    header = PATCH.read_text().split("\n--- ", 1)[0]
    sizes = dataclasses.replace(cell_sizes.read_sizes(), pg_w=patched_width())
    reads = {c.name: cellmodel.butterfly(cellmodel.cell(sizes, c.name), read=True).snm * 1e3
             for c in tables.specification_corners()}
    binding = min(reads, key=reads.get)
    assert binding == "ff_125"
    assert reads[binding] == pytest.approx(90, abs=5)
    assert f"{reads[binding]:.1f} mV" in header
