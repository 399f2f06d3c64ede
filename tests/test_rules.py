import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "rules"))

import layouts  # noqa: E402
from rules import latchup_lub, wide_metal_spacing  # noqa: E402
from rules.wide_metal_spacing import RULES  # noqa: E402


def violations(output: str, rule: str) -> int:
    return sum(line.startswith(f"{rule} violation") for line in output.splitlines())


def run(module, paths, capsys):
    code = module.main([str(path) for path in paths])
    return code, capsys.readouterr().out


# LU.b

@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_lub_limit(tmp_path, capsys, reach, expected, mirrored):
    gds = layouts.write(tmp_path / "strip.gds", layouts.nplus_beside(reach, mirrored))
    code, out = run(latchup_lub, [gds], capsys)
    assert violations(out, "LU.b") == expected
    assert code == expected
    assert out.splitlines()[-1].startswith(f"LU.b: {expected} violations")


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_lub_diagonal(tmp_path, capsys, reach, expected):
    corner = 1.0 + round(reach / math.sqrt(2), 3)
    boxes = layouts.tie(0.0, 0.0) + [("Activ", corner - 0.5, corner - 0.5, corner, corner)]
    gds = layouts.write(tmp_path / "diagonal.gds", boxes)
    code, out = run(latchup_lub, [gds], capsys)
    assert violations(out, "LU.b") == expected
    assert code == expected


def test_lub_distance_is_measured(tmp_path):
    gds = layouts.write(tmp_path / "strip.gds", layouts.nplus_beside(12.345))
    found, summary = latchup_lub.check(str(gds))
    assert found == 0
    assert "largest distance 12.345 um" in summary


def test_lub_tie_needs_contact(tmp_path, capsys):
    boxes = [box for box in layouts.nplus_beside(5.0) if box[0] != "Cont"]
    code, out = run(latchup_lub, [layouts.write(tmp_path / "bare.gds", boxes)], capsys)
    assert code == 1
    assert "no substrate tie" in out


def test_lub_nwell_is_not_checked(tmp_path, capsys):
    boxes = layouts.nplus_beside(30.0) + [("NWell", 1.5, -1.0, 32.0, 2.0)]
    code, out = run(latchup_lub, [layouts.write(tmp_path / "well.gds", boxes)], capsys)
    assert code == 0
    assert "no N+ area outside NWell" in out


def test_lub_without_activ_measures_nothing(tmp_path, capsys):
    gds = layouts.write(tmp_path / "metal.gds", [("Metal1", 0, 0, 1, 1)])
    code, out = run(latchup_lub, [gds], capsys)
    assert code == 1
    assert "measured nothing" in out
    assert "1 layouts not measured" in out.splitlines()[-1]


def test_lub_missing_and_unreadable(tmp_path, capsys):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a stream file")
    code, out = run(latchup_lub, [tmp_path / "missing.gds", garbage], capsys)
    assert code == 1
    assert "no such file" in out and "unreadable" in out
    assert "2 layouts not measured" in out.splitlines()[-1]


def test_lub_command_exit_code(tmp_path):
    gds = layouts.write(tmp_path / "strip.gds", layouts.nplus_beside(20.1))
    result = subprocess.run([sys.executable, "-m", "rules.latchup_lub", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "LU.b violation" in result.stdout


# wide metal

NARROW = {"TopMetal2": 2.0}


def lines(tmp_path, rule, wide, space, run_um, wide_first=True):
    boxes = layouts.lines_beside(rule.layer, wide, space, run_um, NARROW.get(rule.layer, 0.2), wide_first)
    return layouts.write(tmp_path / "lines.gds", boxes)


def case(tmp_path, capsys, rule, wide, space, run_um, wide_first=True):
    code, out = run(wide_metal_spacing, [lines(tmp_path, rule, wide, space, run_um, wide_first)], capsys)
    found = violations(out, rule.name)
    assert code == (1 if found else 0), out
    return found


@pytest.mark.parametrize("rule", RULES, ids=[rule.name for rule in RULES])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "narrow_first"])
def test_space_limit(tmp_path, capsys, rule, wide_first):
    wide, run_um = rule.wider_um + 0.01, rule.run_um + 1.0
    assert case(tmp_path, capsys, rule, wide, rule.space_um - 0.005, run_um, wide_first) >= 1
    assert case(tmp_path, capsys, rule, wide, rule.space_um, run_um, wide_first) == 0


@pytest.mark.parametrize("rule", RULES, ids=[rule.name for rule in RULES])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "narrow_first"])
def test_width_threshold(tmp_path, capsys, rule, wide_first):
    space, run_um = rule.space_um - 0.005, rule.run_um + 1.0
    assert case(tmp_path, capsys, rule, rule.wider_um - 0.01, space, run_um, wide_first) == 0
    assert case(tmp_path, capsys, rule, rule.wider_um, space, run_um, wide_first) == 0
    assert case(tmp_path, capsys, rule, rule.wider_um + 0.01, space, run_um, wide_first) >= 1


@pytest.mark.parametrize("rule", RULES, ids=[rule.name for rule in RULES])
@pytest.mark.parametrize("wide_first", [True, False], ids=["wide_first", "narrow_first"])
def test_run_threshold(tmp_path, capsys, rule, wide_first):
    wide, space = rule.wider_um + 0.01, rule.space_um - 0.005
    assert case(tmp_path, capsys, rule, wide, space, rule.run_um - 0.01, wide_first) == 0
    assert case(tmp_path, capsys, rule, wide, space, rule.run_um, wide_first) == 0
    assert case(tmp_path, capsys, rule, wide, space, rule.run_um + 0.01, wide_first) >= 1


def test_smallest_space_is_reported(tmp_path):
    rule = RULES[0]
    found, summary = wide_metal_spacing.check(str(lines(tmp_path, rule, 0.5, 0.3, 2.0)))
    assert found == 0
    assert any("smallest space beside a wide line 0.300 um" in line and "M1.e" in line for line in summary)


def test_topmetal2_in_inductor_is_left_out(tmp_path, capsys):
    rule = RULES[-1]
    boxes = layouts.lines_beside("TopMetal2", 6.0, 4.0, 60.0, 2.0) + [("IND", -1.0, -1.0, 20.0, 80.0)]
    code, out = run(wide_metal_spacing, [layouts.write(tmp_path / "ind.gds", boxes)], capsys)
    assert code == 0 and violations(out, rule.name) == 0


def test_metal_without_layers_measures_nothing(tmp_path, capsys):
    gds = layouts.write(tmp_path / "front.gds", [("Activ", 0, 0, 1, 1)])
    code, out = run(wide_metal_spacing, [gds], capsys)
    assert code == 1
    assert "measured nothing" in out
    assert "1 layouts not measured" in out.splitlines()[-1]


def test_metal_missing_and_unreadable(tmp_path, capsys):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02")
    code, out = run(wide_metal_spacing, [tmp_path / "missing.gds", garbage], capsys)
    assert code == 1
    assert "2 layouts not measured" in out.splitlines()[-1]


def test_metal_command_exit_code(tmp_path):
    gds = lines(tmp_path, RULES[2], 0.5, 0.23, 2.0)
    result = subprocess.run([sys.executable, "-m", "rules.wide_metal_spacing", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "M2.e violation" in result.stdout


# fault

def test_tie_removed_is_caught(tmp_path):
    from test_fault_build import copy_with

    copy = copy_with(tmp_path, "tie_removed.patch")
    subprocess.run([sys.executable, "-m", "skysizer", "build"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run(["make", "rules-check"], cwd=copy, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "LU.b violation in sram6t_16x16" in result.stdout
    worst = re.search(r"sram6t_16x16: .* largest distance (\d+\.\d+) um", result.stdout)
    assert worst and float(worst.group(1)) > 20.0
