import os
import re
import sys
import textwrap

import numpy as np
import pytest

from skysizer.benches import retention, tiledecks
from skysizer.sizing import snm


def linear_snm(crossing_mv, slope=0.5):
    """A hold SNM that rises with VDD_CELL and passes HOLD_MV exactly at crossing_mv."""
    calls = []

    def evaluate(vcell_mv):
        calls.append(vcell_mv)
        return retention.HOLD_MV + slope * (vcell_mv - crossing_mv)

    return evaluate, calls


# search

@pytest.mark.parametrize("crossing_mv", [101, 137, 250, 255, 333, 480, 599])
def test_bisection_brackets_the_crossing(crossing_mv):
    evaluate, calls = linear_snm(crossing_mv)
    found = retention.search(evaluate, 1200)
    assert found.failing_mv < crossing_mv <= found.holding_mv
    assert found.holding_mv - found.failing_mv <= retention.RESOLUTION_MV
    assert calls[:2] == [retention.LIMIT_MV, retention.LOW_MV]
    assert len(calls) <= 7
    assert all(value % retention.GRID_MV == 0 for value in calls)
    assert found.snm_at(found.holding_mv) >= retention.HOLD_MV


def test_crossing_on_a_trial_counts_as_held():
    evaluate, _ = linear_snm(350)
    found = retention.search(evaluate, 1200)
    assert found.holding_mv == 350
    assert found.snm_at(350) == retention.HOLD_MV


def test_no_hold_up_to_the_limit_moves_the_search_above_it():
    evaluate, calls = linear_snm(843)
    found = retention.search(evaluate, 1200)
    assert calls[:2] == [retention.LIMIT_MV, 1200]
    assert found.failing_mv < 843 <= found.holding_mv
    assert found.holding_mv - found.failing_mv <= retention.RESOLUTION_MV


def test_no_hold_even_at_vdd_fails():
    evaluate, calls = linear_snm(1300)
    with pytest.raises(retention.RetentionError, match="even at VDD_CELL = VDD"):
        retention.search(evaluate, 1200)
    assert calls == [retention.LIMIT_MV, 1200]


def test_hold_at_the_low_end_stops_there():
    evaluate, calls = linear_snm(40)
    found = retention.search(evaluate, 1200)
    assert calls == [retention.LIMIT_MV, retention.LOW_MV]
    assert (found.holding_mv, found.failing_mv) == (retention.LOW_MV, None)


def test_a_failed_evaluation_ends_the_search():
    def evaluate(vcell_mv):
        if vcell_mv < 300:
            raise retention.RetentionError("void")
        return 100.0

    with pytest.raises(retention.RetentionError, match="void"):
        retention.search(evaluate, 1200)


@pytest.mark.parametrize("settings", [dict(vdd_mv=1205), dict(vdd_mv=1200, low_mv=95), dict(vdd_mv=500),
                                      dict(vdd_mv=1200, resolution_mv=5)])
def test_bad_search_settings_fail(settings):
    evaluate, calls = linear_snm(300)
    with pytest.raises(retention.RetentionError):
        retention.search(evaluate, **settings)
    assert calls == []


def test_figures_with_and_without_a_failing_trial():
    evaluate, _ = linear_snm(255)
    lines, notes = retention.figures(retention.search(evaluate, 1200))
    values = dict(line.split(" = ") for line in lines)
    assert set(values) == {"drv_mv", "drv_low_mv", "hold_snm_at_drv_mv", "evaluations"}
    assert int(values["drv_low_mv"]) < 255 <= int(values["drv_mv"])
    assert notes == []

    evaluate, _ = linear_snm(40)
    lines, notes = retention.figures(retention.search(evaluate, 1200))
    assert lines[0] == f"drv_mv = {retention.LOW_MV}"
    assert not any(line.startswith("drv_low_mv") for line in lines)
    assert "lies lower" in notes[0]


# state and curves of one evaluation

def state_lines(forward="0 0", reverse="0 0"):
    return ["ngspice 12 -> echo state forward $&unset_cells $&flipped_cells", f"state forward {forward}",
            f"state reverse {reverse}"]


def test_clean_state_counts_nothing():
    assert retention.state_counts(state_lines(), 300) == 0


@pytest.mark.parametrize("forward, reverse, lost", [("1 0", "0 0", 1), ("0 0", "0 2", 2), ("255 129", "0 0", 384)])
def test_unset_or_flipped_cells_void_a_hold(forward, reverse, lost):
    assert retention.state_counts(state_lines(forward, reverse), 300) == lost
    with pytest.raises(retention.RetentionError, match="unset or flipped"):
        retention.judge(retention.HOLD_MV, lost, 300)


def test_unset_cells_where_the_inner_cell_fails_count_as_no_hold():
    assert retention.judge(retention.HOLD_MV - 0.01, 255, 100) < retention.HOLD_MV
    assert retention.judge(0.0, 384, 60) == 0.0


@pytest.mark.parametrize("lines", [state_lines()[:2], state_lines() + ["state reverse 0 0"],
                                   state_lines(reverse="0"), state_lines(forward="0 x")])
def test_missing_or_garbled_state_fails(lines):
    with pytest.raises(retention.RetentionError):
        retention.state_counts(lines, 300)


def hold_curve(vcell_mv, threshold=0.5, low=0.0):
    """An inverter of supply v on the bench's sweep, release rows included."""
    volts = vcell_mv / 1000
    forced = np.round(np.arange(-tiledecks.RELEASE_MV, vcell_mv + 1, retention.step_mv(vcell_mv)) / 1000, 9)
    edge = [-1, threshold * volts - 0.002, threshold * volts + 0.002, volts + 1]
    return forced, np.interp(forced, edge, [volts, volts, low, low])


def write_pair(folder, vcell_mv, **options):
    for side in retention.SIDES:
        forced, read = hold_curve(vcell_mv, **options)
        retention.curve_path(folder, side, vcell_mv).write_text(
            "".join(f"{x:.8e} {y:.8e}\n" for x, y in zip(forced, read)))


def test_hold_snm_of_a_clean_pair(tmp_path):
    # on the 2 mV grid each edge runs from 148 to 152 mV, which leaves a square of (300 - 4) / 2
    write_pair(tmp_path, 300)
    assert retention.hold_snm_mv(tmp_path, 300) == pytest.approx(148.0, abs=1e-6)


def test_curves_without_two_lobes_hold_nothing(tmp_path):
    write_pair(tmp_path, 300, low=0.2)
    assert retention.hold_snm_mv(tmp_path, 300) == 0.0


def test_missing_curve_fails(tmp_path):
    write_pair(tmp_path, 300)
    retention.curve_path(tmp_path, "reverse", 300).unlink()
    with pytest.raises(snm.CurveError, match="no such file"):
        retention.hold_snm_mv(tmp_path, 300)


def test_garbled_curve_fails(tmp_path):
    write_pair(tmp_path, 300)
    path = retention.curve_path(tmp_path, "forward", 300)
    lines = path.read_text().splitlines()
    lines[10] = "1.0000e-01 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.CurveError, match="not finite"):
        retention.hold_snm_mv(tmp_path, 300)


def test_curve_of_another_supply_fails(tmp_path):
    write_pair(tmp_path, 300)
    write_pair(tmp_path, 290)
    retention.curve_path(tmp_path, "forward", 290).replace(retention.curve_path(tmp_path, "forward", 300))
    with pytest.raises(snm.CurveError, match="fewer than the 151 of a 2 mV sweep|not 0 to 0.3 V"):
        retention.hold_snm_mv(tmp_path, 300)


# deck and commands

def test_deck_names_the_extracted_nodes(tmp_path):
    deck = retention.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert "xdut.xr7c7_q " in deck and "xdut.xr0c1_qb" in deck and "xdut.xsa3_qn" in deck
    assert "xdut.xr7c7.q" not in deck
    assert "bhold" in deck and ".options rshunt" not in deck
    assert deck.rstrip().endswith(".end")


def test_commands_sweep_to_the_cell_supply(tmp_path):
    commands = retention.evaluation_commands(tmp_path, 250)
    assert commands[0] == f"alter {retention.CELL_SOURCE} dc = 0.25"
    assert commands.count("dc vs -40m 0.25 2m") == 2
    assert "let start = 20" in commands
    assert "wrdata hold_forward_250mv.txt v(xdut.xr7c7_qb)" in commands
    assert "wrdata hold_reverse_250mv.txt v(xdut.xr7c7_q)" in commands
    assert not any(re.search(r"xdut\.x\w+\.", command) for command in commands)


def test_node_check(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("X1 xr0c0_q xr0c0_qb VDD_CELL VDD_CELL sg13_lv_pmos w=0.15u\n")
    retention.check_nodes("let a = v(xdut.xr0c0_q) - v(xdut.xr0c0_qb)", netlist)
    with pytest.raises(retention.RetentionError, match="no node xr0c1_q"):
        retention.check_nodes("let a = v(xdut.xr0c1_q)", netlist)


# ngspice session, on a stand-in that answers echo and nothing else

FAKE = textwrap.dedent("""\
    #!{python}
    import sys
    import time
    for line in sys.stdin:
        words = line.split()
        if words[:1] == ["echo"]:
            print(" ".join(words[1:]), flush=True)
        elif words[:1] == ["die"]:
            sys.exit(3)
        elif words[:1] == ["complain"]:
            print("Error: no such vector v(xdut.x)", flush=True)
        elif words[:1] == ["hang"]:
            time.sleep(2)
        elif words[:1] == ["quit"]:
            break
    """)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    path = bin_folder / "ngspice"
    path.write_text(FAKE.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / "deck.sp").write_text("* stand-in\n")
    return tmp_path


def test_session_returns_each_batch(fake_ngspice):
    with retention.Session(fake_ngspice, fake_ngspice / "deck.sp") as session:
        assert session.batch(["echo state forward 0 0"]) == ["state forward 0 0"]
        assert session.batch([]) == []


def test_session_fails_when_ngspice_stops(fake_ngspice):
    with retention.Session(fake_ngspice, fake_ngspice / "deck.sp") as session:
        with pytest.raises(retention.RetentionError, match="stopped"):
            session.batch(["die"])


def test_session_fails_on_an_error_line(fake_ngspice):
    with retention.Session(fake_ngspice, fake_ngspice / "deck.sp") as session:
        with pytest.raises(retention.RetentionError, match="no such vector"):
            session.batch(["complain"])


def test_session_times_out(fake_ngspice, monkeypatch):
    monkeypatch.setattr(retention, "BATCH_TIMEOUT_S", 0.5)
    with retention.Session(fake_ngspice, fake_ngspice / "deck.sp") as session:
        with pytest.raises(retention.RetentionError, match="ran past"):
            session.batch(["echo not the marker", "hang"])


def test_main_needs_the_sign_off_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert retention.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_sweeps_below_300_mv_take_2_mv_steps():
    assert [retention.step_mv(mv) for mv in (100, 300, 310, 600)] == [2, 2, 10, 10]
