import re
import shutil
import subprocess
from pathlib import Path

import pytest

from skysizer.benches import mc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/mc"
FIXTURES = ROOT / "tests/fixtures/mc"
EXTRACTED = "* The cells of bench {bench}\n* sram6t_cell, extracted by Magic\n"


def make_run(folder, hold, read, margin, nominal=True):
    """A run tree with one sample for each position of the lists, numbered from 1."""
    spec = folder / "spec"
    butterfly = {f"tt_sample_{number}": (h, r) for number, (h, r) in enumerate(zip(hold, read), 1)}
    write = {f"tt_sample_{number}": m for number, m in enumerate(margin, 1)}
    if nominal:
        butterfly["tt"], write["tt"] = (485.0, 215.0), 380.0
    for name, (h, r) in butterfly.items():
        (spec / "cell_butterfly" / name).mkdir(parents=True)
        (spec / "cell_butterfly" / name / "cells.spice").write_text(EXTRACTED.format(bench="cell_butterfly"))
        (spec / "cell_butterfly" / name / "post.log").write_text(f"hold_snm_mv = {h:.2f}\nread_snm_mv = {r:.2f}\n")
    for name, m in write.items():
        (spec / "cell_write" / name).mkdir(parents=True)
        (spec / "cell_write" / name / "cells.spice").write_text(EXTRACTED.format(bench="cell_write"))
        (spec / "cell_write" / name / "run.log").write_text(f"state_held          =  1.000000e+00\nmargin_mv           =  {m:.5e}\n")
    return folder


def fixture_run(tmp_path):
    return Path(shutil.copytree(FIXTURES / "run", tmp_path / "run"))


def run_main(folder, samples, tmp_path, *options):
    out = tmp_path / "report" / "mc.md"
    code = mc.main([str(folder), "--samples", str(samples), "--out", str(out), *options])
    return code, out


def fails(capsys, tmp_path, folder, samples, message, *options):
    code, out = run_main(folder, samples, tmp_path, *options)
    error = capsys.readouterr().err
    assert code != 0
    assert not out.exists()
    assert re.search(message, error), error


# statistics

def test_hand_case():
    # hold 480, 470, 490: mean 480, deviations 0, -10, 10,
    #   sigma sqrt((0 + 100 + 100) / 2) = 10, mean - 3 sigma 450
    # read 210, 230, 200: mean 213.333, deviations -3.333, 16.667, -13.333,
    #   sigma sqrt((11.111 + 277.778 + 177.778) / 2) = sqrt(233.333) = 15.275, mean - 3 sigma 167.508
    # write 190, 400, 370: mean 320, deviations -130, 80, 50,
    #   sigma sqrt((16900 + 6400 + 2500) / 2) = sqrt(12900) = 113.578, mean - 3 sigma -20.735
    run = mc.read_run(CASES / "hand", 3)
    hold, read, write = (mc.spread(run.samples[name]) for name in ("hold_snm_mv", "read_snm_mv", "margin_mv"))

    assert (hold.count, hold.mean, hold.sigma, hold.three_sigma) == (3, pytest.approx(480), pytest.approx(10), pytest.approx(450))
    assert (read.mean, read.sigma, read.three_sigma) == (pytest.approx(213.333, abs=1e-3), pytest.approx(15.275, abs=1e-3),
                                                         pytest.approx(167.508, abs=1e-3))
    assert (write.mean, write.sigma, write.three_sigma) == (pytest.approx(320), pytest.approx(113.578, abs=1e-3),
                                                            pytest.approx(-20.735, abs=1e-3))
    assert (hold.worst, hold.worst_sample, hold.best, hold.best_sample) == (470, 2, 490, 3)
    assert (read.worst, read.worst_sample, read.best, read.best_sample) == (200, 3, 230, 2)
    assert (write.worst, write.worst_sample) == (190, 1)
    assert run.nominal == {"hold_snm_mv": 485, "read_snm_mv": 215, "margin_mv": 380}
    assert run.netlist == "extracted"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_best_in_both_orders(tmp_path, order):
    read = [200.0, 210.0, 230.0, 220.0][::order]
    run = mc.read_run(make_run(tmp_path, [480.0] * 4, read, [380.0, 390.0, 370.0, 400.0][::order]), 4)
    found = mc.spread(run.samples["read_snm_mv"])
    assert (found.worst, found.worst_sample) == (200, 1 if order == 1 else 4)
    assert (found.best, found.best_sample) == (230, 3 if order == 1 else 2)
    assert found.mean == pytest.approx(215)


def test_worst_sample_past_nine(tmp_path):
    # sample 10 sorts before sample 2 as text
    read = [220.0] * 12
    read[9], read[1] = 150.0, 260.0
    found = mc.spread(mc.read_run(make_run(tmp_path, [480.0] * 12, read, [380.0] * 12), 12).samples["read_snm_mv"])
    assert (found.worst_sample, found.best_sample) == (10, 2)


def test_a_tie_goes_to_the_lower_sample(tmp_path):
    read = [220.0] * 12
    read[1] = read[9] = 150.0
    found = mc.spread(mc.read_run(make_run(tmp_path, [480.0] * 12, read, [380.0] * 12), 12).samples["read_snm_mv"])
    assert found.worst_sample == 2


def test_real_samples():
    run = mc.read_run(FIXTURES / "run", 3)
    assert run.samples["hold_snm_mv"] == {1: 487.11, 2: 474.86, 3: 482.41}
    assert run.samples["margin_mv"] == {1: 373.615, 2: 378.630, 3: 357.626}
    assert run.nominal == {"hold_snm_mv": 485.90, "read_snm_mv": 234.78, "margin_mv": 377.622}
    assert run.netlist == "extracted"
    margin = mc.spread(run.samples["margin_mv"])
    assert (margin.worst_sample, margin.best_sample) == (3, 2)


# report

def test_report_names_the_run(tmp_path, capsys):
    code, out = run_main(CASES / "hand", 3, tmp_path)
    assert code == 0, capsys.readouterr().err
    text = out.read_text()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert f"commit {commit} {'with uncommitted changes' if dirty else 'with a clean tree'}" in text
    assert f"`signoff sim signoff/sram6t.toml cell_butterfly cell_write --corner tt --samples 3 --out {CASES / 'hand'}`" in text
    assert "extracted netlist" in text and "3 mismatch samples at corner tt" in text
    assert "N - 1" in text

    rows = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ") and "---" not in line}
    assert rows["read SNM"].endswith("| 215.00 | 213.33 | 15.28 | 167.51 | 200.00 (sample 3) | 230.00 (sample 2) | 0 |")
    assert "at least 120 mV per sample, at least 30 mV at mean - 3 sigma" in rows["read SNM"]
    assert rows["write margin"].endswith("| 380.00 | 320.00 | 113.58 | -20.73 | 190.00 (sample 1) | 400.00 (sample 2) | 1 |")
    assert "1 of 3 samples miss the write margin limit of 200 mV" in text
    assert "167.51 mV, which meets the 30 mV of `cell_read_snm_3sigma`" in text


def test_report_takes_the_given_command(tmp_path):
    command = "signoff sim signoff/sram6t.toml cell_butterfly cell_write --corner tt --samples 3 -j 8 --out build/mc"
    code, out = run_main(FIXTURES / "run", 3, tmp_path, "--command", command)
    assert code == 0
    assert f"`{command}`" in out.read_text()
    assert "Every sample meets the limits per sample." in out.read_text()


def test_without_a_nominal_run(tmp_path):
    code, out = run_main(make_run(tmp_path / "run", [480.0, 470.0], [210.0, 230.0], [390.0, 400.0], nominal=False), 2, tmp_path)
    assert code == 0
    assert "| hold SNM | at least 300 mV per sample | not run |" in out.read_text()


def test_schematic_run_is_named(tmp_path):
    folder = make_run(tmp_path / "run", [480.0, 470.0], [210.0, 230.0], [390.0, 400.0])
    for path in folder.rglob("cells.spice"):
        path.write_text("* sram6t_cell\n")
    code, out = run_main(folder, 2, tmp_path)
    assert code == 0
    assert "The schematic netlist of `sram6t_cell`" in out.read_text()


# bad runs

@pytest.mark.parametrize("case, samples, message", [
    ("missing_file", 2, r"cell_write/tt_sample_2/run.log: no such file"),
    ("garbled_number", 2, r"tt_sample_2/post.log:2: cannot read read_snm_mv from 'read_snm_mv = 2l2.93'"),
    ("missing_figure", 2, r"tt_sample_2/post.log: no read_snm_mv"),
    ("fewer_samples", 3, r"2 sample folders where 3 were asked, tt_sample_3 missing"),
    ("hand", 2, r"3 sample folders where 2 were asked, tt_sample_3 beyond"),
    ("hand", 4, r"tt_sample_4 missing"),
    ("absent", 3, r"absent/spec/cell_butterfly: no such folder"),
])
def test_bad_cases_fail(capsys, tmp_path, case, samples, message):
    fails(capsys, tmp_path, CASES / case, samples, message)


def _replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("value, message", [
    ("nan", "not a finite number"),
    ("-inf", "not a finite number"),
    ("1e999", "not a finite number"),
    ("", "cannot read"),
    ("0x1f", "cannot read"),
    ("1_000", "cannot read"),
    ("218.12 mV", "cannot read"),
])
def test_bad_numbers_fail(capsys, tmp_path, value, message):
    folder = fixture_run(tmp_path)
    _replace(folder / "spec/cell_butterfly/tt_sample_2/post.log", "read_snm_mv = 212.93", f"read_snm_mv = {value}")
    fails(capsys, tmp_path, folder, 3, message)


def test_failed_measure_fails(capsys, tmp_path):
    # a real log of the write bench started with Q low, where margin_mv is printed as failed
    folder = fixture_run(tmp_path)
    shutil.copy(FIXTURES / "void/run.log", folder / "spec/cell_write/tt_sample_3/run.log")
    fails(capsys, tmp_path, folder, 3, r"tt_sample_3/run.log:\d+: cannot read margin_mv from 'margin_mv += +failed'")


def test_duplicated_figure_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    path = folder / "spec/cell_butterfly/tt_sample_1/post.log"
    path.write_text(path.read_text() + "read_snm_mv = 218.12\n")
    fails(capsys, tmp_path, folder, 3, r"read_snm_mv is printed a second time")


def test_gap_in_the_samples_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    (folder / "spec/cell_write/tt_sample_2").rename(folder / "spec/cell_write/tt_sample_4")
    fails(capsys, tmp_path, folder, 3, r"cell_write: 3 sample folders where 3 were asked, tt_sample_2 missing and tt_sample_4 beyond the asked samples")


@pytest.mark.parametrize("name", ["tt_sample_02", "tt_sample_x", "tt_sample_", "tt_sample_0", "tt_sample_\u00b2", "tt_sample_-1"])
def test_bad_sample_name_fails(capsys, tmp_path, name):
    folder = fixture_run(tmp_path)
    shutil.copytree(folder / "spec/cell_butterfly/tt_sample_2", folder / "spec/cell_butterfly" / name)
    fails(capsys, tmp_path, folder, 3, r"is no sample number")


def test_sample_that_is_a_file_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    shutil.rmtree(folder / "spec/cell_write/tt_sample_3")
    (folder / "spec/cell_write/tt_sample_3").write_text("margin_mv = 3.7e+02\n")
    fails(capsys, tmp_path, folder, 3, r"tt_sample_3: not a folder")


def test_missing_bench_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    shutil.rmtree(folder / "spec/cell_write")
    fails(capsys, tmp_path, folder, 3, r"spec/cell_write: no such folder")


def test_broken_nominal_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    (folder / "spec/cell_butterfly/tt/post.log").unlink()
    fails(capsys, tmp_path, folder, 3, r"cell_butterfly/tt/post.log: no such file")


def test_missing_netlist_fails(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    (folder / "spec/cell_butterfly/tt_sample_1/cells.spice").unlink()
    fails(capsys, tmp_path, folder, 3, r"tt_sample_1/cells.spice: no such file")


def test_mixed_netlists_fail(capsys, tmp_path):
    folder = fixture_run(tmp_path)
    _replace(folder / "spec/cell_write/tt_sample_2/cells.spice", "* sram6t_cell, extracted by Magic", "* sram6t_cell")
    fails(capsys, tmp_path, folder, 3, r"mix extracted and schematic netlists, for example .*cell_write/tt_sample_2")


@pytest.mark.parametrize("samples", [1, 0, -3])
def test_too_few_asked_samples_fail(capsys, tmp_path, samples):
    fails(capsys, tmp_path, CASES / "hand", samples, r"at least 2 samples")


# limits

def _limits_without(tmp_path, name, change=None):
    blocks = (ROOT / "signoff/sram6t.limits.toml").read_text().split("[[spec]]")
    kept = []
    for block in blocks:
        if f'name = "{name}"\n' in block:
            if change is None:
                continue
            block = block.replace(*change)
        kept.append(block)
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]]".join(kept))
    return path


@pytest.mark.parametrize("row", ["cell_hold_snm", "cell_read_snm", "cell_write_margin", "cell_read_snm_3sigma"])
def test_missing_limit_row_fails(capsys, tmp_path, row):
    limits = _limits_without(tmp_path, row)
    fails(capsys, tmp_path, CASES / "hand", 3, rf"0 spec rows named {row}", "--limits", str(limits))


@pytest.mark.parametrize("row, change, message", [
    ("cell_hold_snm", ("min = 300", "max = 300"), "no lone numeric min"),
    ("cell_write_margin", ('figure = "cell_write.margin_mv"', 'figure = "cell_write.bl_flip"'), "judges 'cell_write.bl_flip'"),
    ("cell_read_snm_3sigma", ('statistic = "3sigma"', 'statistic = "sigma"'), "not '3sigma'"),
    ("cell_read_snm_3sigma", ('corners = ["tt"]', 'corners = ["ff_125"]'), "not set at corner tt"),
])
def test_wrong_limit_row_fails(capsys, tmp_path, row, change, message):
    limits = _limits_without(tmp_path, row, change)
    fails(capsys, tmp_path, CASES / "hand", 3, message, "--limits", str(limits))


def test_limits_are_read_from_the_specification():
    limits = mc.read_limits(mc.LIMITS)
    assert limits.per_sample == {"hold_snm_mv": 300, "read_snm_mv": 120, "margin_mv": 200}
    assert limits.three_sigma == 30
