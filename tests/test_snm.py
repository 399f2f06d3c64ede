import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benchrun import ngspice_run
from skysizer.cells import bitcell
from skysizer.sizing import snm

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


# curve generator

def inverter(threshold, low=0.0, high=VDD, edge=0.002, step=0.001, vdd=VDD):
    """An inverter whose output falls linearly from high to low across edge, centred on threshold."""
    forced = np.round(np.arange(round(vdd / step) + 1) * step, 9)
    corners = [0.0, threshold - edge / 2, threshold + edge / 2, vdd]
    return forced, np.interp(forced, corners, [high, high, low, low])


def write_curve(path, forced, read):
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(forced, read)))
    return path


def curve(threshold, **options):
    return snm.Curve(*inverter(threshold, **options))


# exact cases

def test_ideal_steps_give_half_the_supply_less_half_the_edge():
    # Both inverters hold vdd up to 0.599 V and 0 V from 0.601 V. The lobe of Q low
    # spans Q from 0 to 0.599 V under QB = vdd and QB from 0.601 V to vdd right of
    # Q = 0, a square 0.599 V on each side: (vdd - edge) / 2.
    lobes = snm.lobes(curve(0.6), curve(0.6))
    assert lobes.q_low == pytest.approx(0.599, abs=1e-9)
    assert lobes.q_high == pytest.approx(0.599, abs=1e-9)
    assert lobes.snm == pytest.approx(0.599, abs=1e-9)


def _riding_edge(width, height, slope):
    # A square in a lobe W wide and H high (H > W) grows past W by riding down the
    # steep edge of slope k until its top meets it: s = W + (H - s) / k.
    return (width + height / slope) / (1 + 1 / slope)


def test_unequal_lobes_in_both_orders():
    # Forward falls at Q = 0.4 V and reverse at QB = 0.6 V. The lobe of Q low is
    # W = 0.399 V wide and H = vdd - 0.601 = 0.599 V high, the edge falls vdd in
    # 2 mV (k = 600), so s = (0.399 + 0.599 / 600) / (1 + 1 / 600) = 0.399333 V.
    # The lobe of Q high is the mirror image, 0.599 V wide and 0.799 V high, and
    # its square rides the reverse edge the same way: 0.599333 V.
    small = _riding_edge(0.399, 0.599, VDD / 0.002)
    large = _riding_edge(0.599, 0.799, VDD / 0.002)
    assert small == pytest.approx(0.399333, abs=1e-6)

    first = snm.lobes(curve(0.4), curve(0.6))
    assert (first.q_low, first.q_high) == (pytest.approx(small, abs=1e-9), pytest.approx(large, abs=1e-9))
    assert first.snm == pytest.approx(small, abs=1e-9)

    second = snm.lobes(curve(0.6), curve(0.4))
    assert (second.q_low, second.q_high) == (pytest.approx(large, abs=1e-9), pytest.approx(small, abs=1e-9))
    assert second.snm == pytest.approx(small, abs=1e-9)


def test_read_bump_narrows_both_lobes():
    # Both inverters fall to 0.1 V, as in a read. The lobe of Q low runs from
    # Q = 0.1 V to 0.599 V (W = 0.499) and from QB = 0.601 V to vdd (H = 0.599),
    # and the edge falls 1.1 V in 2 mV (k = 550).
    expected = _riding_edge(0.499, 0.599, 1.1 / 0.002)
    assert expected == pytest.approx(0.499181, abs=1e-6)
    lobes = snm.lobes(curve(0.6, low=0.1), curve(0.6, low=0.1))
    assert lobes.q_low == pytest.approx(expected, abs=1e-9)
    assert lobes.q_high == pytest.approx(expected, abs=1e-9)


def test_lobes_just_before_they_vanish():
    # a read bump of 0.598 V leaves W = 1 mV, and k = (vdd - 0.598) / 2 mV = 301
    expected = _riding_edge(0.001, 0.599, 0.602 / 0.002)
    lobes = snm.lobes(curve(0.6, low=0.598), curve(0.6, low=0.598))
    assert lobes.snm == pytest.approx(expected, abs=1e-9)
    assert 0.0029 < lobes.snm < 0.0031


def test_curves_that_cross_once_have_no_lobes():
    with pytest.raises(snm.CurveError, match="no two lobes"):
        snm.lobes(curve(0.6, low=0.602), curve(0.6, low=0.602))


def test_one_lobe_lost_on_one_side():
    # forward stays high up to 1.1 V and so never meets the reverse curve near Q high
    with pytest.raises(snm.CurveError, match="no two lobes"):
        snm.lobes(curve(1.1, low=0.9), curve(0.6))


# file reading

@pytest.fixture
def good_pair(tmp_path):
    forward = write_curve(tmp_path / "forward.txt", *inverter(0.6))
    reverse = write_curve(tmp_path / "reverse.txt", *inverter(0.6))
    return forward, reverse


def test_reads_a_good_file(good_pair):
    loaded = snm.read_curve(good_pair[0], VDD)
    assert len(loaded.forced) == 1201
    assert loaded.read[0] == pytest.approx(VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(snm.CurveError, match="no such file"):
        snm.read_curve(tmp_path / "absent.txt", VDD)


def test_garbled_field_fails(good_pair):
    lines = good_pair[0].read_text().splitlines()
    lines[300] = " 3.00000000e-01  1.2O000000e+00"
    good_pair[0].write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="not a number"):
        snm.read_curve(good_pair[0], VDD)


def test_wrong_column_count_fails(good_pair):
    lines = good_pair[0].read_text().splitlines()
    lines[10] += "  1.0"
    good_pair[0].write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="3 fields"):
        snm.read_curve(good_pair[0], VDD)


def test_file_cut_in_half_fails(good_pair):
    lines = good_pair[0].read_text().splitlines()
    good_pair[0].write_text("\n".join(lines[:600]) + "\n")
    with pytest.raises(snm.CurveError, match="not 0 to 1.2 V"):
        snm.read_curve(good_pair[0], VDD)


def test_file_cut_inside_a_line_fails(good_pair):
    lines = good_pair[0].read_text().splitlines()
    good_pair[0].write_text("\n".join(lines[:600] + [" 6.000000"]))
    with pytest.raises(snm.CurveError, match="1 fields"):
        snm.read_curve(good_pair[0], VDD)


def test_too_few_points_fails(tmp_path):
    # 240 points are one short of a 5 mV sweep over 1.2 V
    forced = np.linspace(0, VDD, 240)
    path = write_curve(tmp_path / "sparse.txt", forced, VDD - forced)
    with pytest.raises(snm.CurveError, match="fewer than the 241"):
        snm.read_curve(path, VDD)


def test_coarsest_step_passes_and_just_past_it_fails(tmp_path):
    forced = np.round(np.arange(241) * 0.005, 9)
    assert len(snm.read_curve(write_curve(tmp_path / "coarse.txt", forced, VDD - forced), VDD).forced) == 241
    forced[100] += 0.0001
    with pytest.raises(snm.CurveError, match="5.100 mV"):
        snm.read_curve(write_curve(tmp_path / "uneven.txt", forced, VDD - forced), VDD)


def test_step_within_rounding_passes_and_past_it_fails(tmp_path):
    forced = np.round(np.arange(61) * 0.020, 9)
    forced[30:] += 0.000009
    forced[-1] = VDD
    assert len(snm.read_curve(write_curve(tmp_path / "round.txt", forced, VDD - forced), VDD, max_step=0.020).forced) == 61
    forced[30:] += 0.000002
    forced[-1] = VDD
    with pytest.raises(snm.CurveError, match="20.011 mV"):
        snm.read_curve(write_curve(tmp_path / "past.txt", forced, VDD - forced), VDD, max_step=0.020)


def test_falling_or_repeated_sweep_fails(tmp_path):
    forced, read = inverter(0.6)
    swapped = forced.copy()
    swapped[[500, 501]] = swapped[[501, 500]]
    with pytest.raises(snm.CurveError, match="does not rise"):
        snm.read_curve(write_curve(tmp_path / "swapped.txt", swapped, read), VDD)
    repeated = forced.copy()
    repeated[501] = repeated[500]
    with pytest.raises(snm.CurveError, match="does not rise"):
        snm.read_curve(write_curve(tmp_path / "repeated.txt", repeated, read), VDD)


def test_sweep_end_within_a_millivolt(tmp_path):
    forced, read = inverter(0.6)
    near = forced[:-1].copy()
    near[-1] = VDD - 0.0009
    assert snm.read_curve(write_curve(tmp_path / "near.txt", near, read[:-1]), VDD)
    short = forced[:-2].copy()
    short[-1] = VDD - 0.0011
    with pytest.raises(snm.CurveError, match="not 0 to 1.2 V"):
        snm.read_curve(write_curve(tmp_path / "short.txt", short, read[:-2]), VDD)
    early = np.delete(forced, 1)
    early[0] = 0.0009
    assert snm.read_curve(write_curve(tmp_path / "early.txt", early, np.delete(read, 1)), VDD)
    early[0] = 0.0011
    with pytest.raises(snm.CurveError, match="not 0 to 1.2 V"):
        snm.read_curve(write_curve(tmp_path / "late.txt", early, np.delete(read, 1)), VDD)


def test_read_level_range(tmp_path):
    forced, read = inverter(0.6)
    read[0] = VDD + 0.099
    assert snm.read_curve(write_curve(tmp_path / "high.txt", forced, read), VDD)
    read[0] = VDD + 0.101
    with pytest.raises(snm.CurveError, match="leaves the range"):
        snm.read_curve(write_curve(tmp_path / "higher.txt", forced, read), VDD)


def test_main_prints_both_figures(tmp_path, capsys):
    for kind, (forward, reverse) in snm.CURVES.items():
        low = 0.0 if kind == "hold" else 0.1
        write_curve(tmp_path / forward, *inverter(0.6, low=low))
        write_curve(tmp_path / reverse, *inverter(0.6, low=low))
    assert snm.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["hold_snm_mv = 599.00", "read_snm_mv = 499.18"]


def test_main_fails_on_a_missing_curve(tmp_path, capsys):
    for name in snm.CURVES["hold"]:
        write_curve(tmp_path / name, *inverter(0.6))
    assert snm.main([str(tmp_path)]) != 0
    assert "butterfly_read_forward.txt: no such file" in capsys.readouterr().err


def test_main_fails_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0


# benches on the schematic

def figures(log):
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log))


def brute_force_square(forward, reverse, vdd=VDD, step=0.005):
    """Largest squares on a 5 mV grid of corners and sides, each checked over all of its edges."""
    grid = np.round(np.arange(round(vdd / step) + 1) * step, 9)
    f = np.interp(grid, forward[:, 0], forward[:, 1])
    g = np.interp(grid, reverse[:, 0], reverse[:, 1])
    count = len(grid)

    best = {}
    for lobe in ("q_low", "q_high"):
        alive = np.ones((count, count), dtype=bool)
        f_low, f_high, g_low, g_high = f.copy(), f.copy(), g.copy(), g.copy()
        side = 0
        for k in range(1, count):
            inside = np.zeros((count, count), dtype=bool)
            n = count - k
            f_low[:n] = np.minimum(f_low[:n], f[k:])
            f_high[:n] = np.maximum(f_high[:n], f[k:])
            g_low[:n] = np.minimum(g_low[:n], g[k:])
            g_high[:n] = np.maximum(g_high[:n], g[k:])
            x0, y0 = grid[:n, None], grid[None, :n]
            if lobe == "q_low":
                # under the forward curve, right of the reverse one
                inside[:n, :n] = (f_low[:n, None] >= y0 + k * step) & (g_high[None, :n] <= x0)
            else:
                # above the forward curve, left of the reverse one
                inside[:n, :n] = (f_high[:n, None] <= y0) & (g_low[None, :n] >= x0 + k * step)
            alive &= inside
            if not alive.any():
                break
            side = k * step
        best[lobe] = side
    return best


def test_butterfly_bench_against_brute_force(tmp_path):
    run = tmp_path / "butterfly"
    log = ngspice_run(ROOT / "benches/cell_butterfly.sp", run)
    assert not re.search(r"(?im)^\s*error", log), log

    environment = os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "1.2"}
    done = subprocess.run([sys.executable, "-m", "skysizer.snm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in figures(done.stdout).items()}
    assert set(printed) == {"hold_snm_mv", "read_snm_mv"}

    for kind, (forward, reverse) in snm.CURVES.items():
        squares = brute_force_square(np.loadtxt(run / forward), np.loadtxt(run / reverse))
        expected = min(squares.values()) * 1e3
        # the grid search can only fall short, by less than two of its steps
        assert expected - 1 <= printed[f"{kind}_snm_mv"] <= expected + 10, (kind, squares, printed)
    assert 0 < printed["read_snm_mv"] < printed["hold_snm_mv"] < 600


def test_lopsided_cell_keeps_its_lobes_apart(tmp_path):
    # a stronger left pull-down and a weaker right one make the two lobes differ,
    # so swapped or mislabelled curves show here where a symmetric cell hides them
    cell = bitcell.bitcell()
    widths = {"PDL": 0.60, "PDR": 0.20}
    cell.devices = [replace(device, w_um=widths.get(device.name, device.w_um)) for device in cell.devices]
    run = tmp_path / "lopsided"
    log = ngspice_run(ROOT / "benches/cell_butterfly.sp", run, cell=cell)
    assert not re.search(r"(?im)^\s*error", log), log

    forward, reverse = snm.CURVES["read"]
    found = snm.butterfly(run, "read", VDD)
    squares = brute_force_square(np.loadtxt(run / forward), np.loadtxt(run / reverse))
    assert abs(found.q_low - found.q_high) > 0.02, found
    for lobe in ("q_low", "q_high"):
        assert squares[lobe] - 0.001 <= getattr(found, lobe) <= squares[lobe] + 0.010, (lobe, found, squares)


def test_brute_force_finds_the_hand_value():
    forward = np.column_stack(inverter(0.4))
    reverse = np.column_stack(inverter(0.6))
    squares = brute_force_square(forward, reverse)
    assert squares["q_low"] == pytest.approx(0.395, abs=1e-9)
    assert squares["q_high"] == pytest.approx(0.595, abs=1e-9)


# write bench and its start state

def test_write_bench_gives_a_margin(tmp_path):
    values = figures(ngspice_run(ROOT / "benches/cell_write.sp", tmp_path))
    assert float(values["state_held"]) == 1
    assert 100 < float(values["margin_mv"]) < 1100


def _without_nodeset():
    text = (ROOT / "benches/cell_write.sp").read_text()
    assert re.search(r"(?m)^\.nodeset", text)
    return re.sub(r"(?m)^\.nodeset.*\n", "", text)


def test_write_bench_void_without_start_state(tmp_path):
    # The operating point then finds Q = QB, which is no stored bit. The flip is
    # still found further down the sweep, so only the guard catches it.
    log = ngspice_run(_without_nodeset(), tmp_path)
    values = figures(log)
    assert values.get("margin_mv") == "failed", log
    assert re.search(r"(?m)^\s*\.meas dc state_held .*failed!", log), log


def test_write_bench_void_when_q_starts_low(tmp_path):
    text = re.sub(r"(?m)^\.nodeset.*$", ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}", (ROOT / "benches/cell_write.sp").read_text())
    values = figures(ngspice_run(text, tmp_path))
    assert values.get("margin_mv") == "failed"


@pytest.mark.parametrize("environment, volts", [({"SIGNOFF_VDD": "1.08", "SIGNOFF_VDD_CELL": "1.2"}, 1.2),
                                                ({"SIGNOFF_VDD": "1.2", "SIGNOFF_VDD_CELL": "1.08"}, 1.08),
                                                ({"SIGNOFF_VDD": "1.08"}, 1.08), ({}, 1.2)])
def test_the_curves_span_the_cell_supply(environment, volts):
    assert snm.cell_supply(environment) == volts
