import math

import pytest

from skysizer.benches import reduction
from skysizer.benches.reduction import ReductionError, Row


def log(**changes) -> str:
    figures = {"unset_cells": 0,
               "peak_1_w0_ua": 280.0, "at_1_w0_ns": 2.8, "cell_1_w0_v": -1.2,
               "peak_2_r0_ua": 275.0, "at_2_r0_ns": 6.1, "cell_2_r0_v": -1.2, "split_2_r0_mv": 500.0, "q_2_r0_v": 0.0,
               "peak_3_w1_ua": 500.0, "at_3_w1_ns": 12.8, "cell_3_w1_v": 1.2,
               "peak_4_r1_ua": 281.0, "at_4_r1_ns": 16.1, "cell_4_r1_v": 1.2, "split_4_r1_mv": 510.0,
               "q_4_r1_v": 1.2}
    figures |= changes
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None) + "\n"


# deck

def test_deck_runs_every_operation_with_its_own_window():
    text = reduction.deck_text()
    assert text.splitlines()[0].startswith("sram6t_16x16")
    assert "meas tran peak_1_w0 max ipin from=1n to=6n" in text
    assert "meas tran peak_4_r1 max ipin from=16n to=21n" in text
    assert "meas tran split_2_r0 find split when v(sae)=0.6 rise=1" in text
    assert "meas tran split_4_r1 find split when v(sae)=0.6 rise=2" in text
    assert ".tran 10p 21n 0 10p" in text
    assert "set num_threads=1" in text


def test_sense_follows_the_word_line_enable():
    source = next(line for line in reduction.stimulus() if line.startswith("vsae"))
    assert "7.9n 0 7.95n {vdd}" in source
    wlen = next(line for line in reduction.stimulus() if line.startswith("vwlen"))
    assert "7.1n 0 7.15n {vdd}" in wlen


def test_write_enable_only_in_writes():
    we = next(line for line in reduction.stimulus() if line.startswith("vwe"))
    assert "2.1n 0 2.15n {vdd}" in we and "12.1n 0 12.15n {vdd}" in we
    assert "7.1n" not in we and "17.1n" not in we


def test_committed_deck_is_the_generated_one():
    assert reduction.DECK.read_text() == reduction.deck_text()


def test_no_operation_is_refused():
    with pytest.raises(ReductionError):
        reduction.stimulus((("erase", 0),))


# figures of a run

def test_window_figures_are_read():
    figures = reduction.window_figures(log())
    assert figures["split_4_r1_mv"] == 510.0
    assert figures["peak_3_w1_ua"] == 500.0


@pytest.mark.parametrize("changes, message", [
    ({"split_2_r0_mv": None}, "split_2_r0_mv"),
    ({"peak_1_w0_ua": "nan"}, "peak_1_w0_ua"),
    ({"unset_cells": 2}, "did not start"),
    ({"cell_3_w1_v": -1.2}, "after w1"),
    ({"cell_1_w0_v": -1.07}, "after w0"),
    ({"q_2_r0_v": 1.2}, "after r0"),
    ({"q_4_r1_v": 1.07}, "after r1"),
])
def test_void_runs_fail(changes, message):
    with pytest.raises(ReductionError, match=message):
        reduction.window_figures(log(**changes))


def test_cells_just_inside_their_set_gap_pass():
    reduction.window_figures(log(cell_1_w0_v=-1.081, q_4_r1_v=1.081, q_2_r0_v=0.119))


def test_truncated_log_fails():
    text = log()
    with pytest.raises(ReductionError):
        reduction.window_figures(text[: len(text) // 2])


# comparison

def test_peak_just_inside_and_just_past_five_percent_both_ways():
    full = {"peak_1_w0_ua": 200.0}
    for reduced, passed in ((209.9, True), (210.1, False), (190.1, True), (189.9, False)):
        rows = reduction.compare_window("tt", full, {"peak_1_w0_ua": reduced})
        assert rows[0].passed is passed, reduced


def test_split_tolerance_both_ways():
    full = {"split_2_r0_mv": 400.0}
    assert reduction.compare_window("tt", full, {"split_2_r0_mv": 419.9})[0].passed
    assert not reduction.compare_window("tt", full, {"split_2_r0_mv": 420.1})[0].passed
    assert not reduction.compare_window("tt", full, {"split_2_r0_mv": 379.9})[0].passed


def test_grounded_coupling_split_drop_fails():
    # a split that falls by 30 % when the neighbour coupling turns into load
    rows = reduction.compare_window("ss_125", {"split_2_r0_mv": 300.0}, {"split_2_r0_mv": 210.0})
    assert not rows[0].passed
    assert rows[0].difference == "-30.00 %"


def test_figure_missing_from_the_reduced_run_fails():
    with pytest.raises(ReductionError, match="gives no peak_1_w0_ua"):
        reduction.compare_window("tt", {"peak_1_w0_ua": 1.0}, {})


def test_nothing_to_compare_fails():
    with pytest.raises(ReductionError, match="no peak or split"):
        reduction.compare_window("tt", {"at_1_w0_ns": 1.0}, {"at_1_w0_ns": 1.0})


def test_margin_within_two_millivolts_both_ways():
    full = {"hold_snm": 480.0, "read_snm": 200.0, "write_margin": 400.0, "standby_current": 10.0}
    for shift, passed in ((1.99, True), (2.01, False), (-1.99, True), (-2.01, False)):
        reduced = full | {"read_snm": 200.0 + shift}
        rows = {row.figure: row for row in reduction.compare_static("tt", full, reduced)}
        assert rows["read_snm"].passed is passed, shift
        assert rows["hold_snm"].passed


def test_standby_within_two_percent_both_ways():
    full = {"hold_snm": 480.0, "read_snm": 200.0, "write_margin": 400.0, "standby_current": 10.0}
    for value, passed in ((10.19, True), (10.21, False), (9.81, True), (9.79, False)):
        rows = {row.figure: row for row in reduction.compare_static("tt", full, full | {"standby_current": value})}
        assert rows["standby_current"].passed is passed, value


def test_figure_missing_from_the_full_run_is_not_compared():
    full = {"hold_snm": 480.0, "read_snm": 200.0, "standby_current": 10.0}
    reduced = full | {"write_margin": 400.0}
    rows = {row.figure: row for row in reduction.compare_static("ss_125", full, reduced)}
    assert not rows["write_margin"].passed
    assert math.isnan(rows["write_margin"].full)
    assert reduction.verdict(rows["write_margin"]) == "not compared"


def test_static_figure_missing_from_the_reduced_run_fails():
    full = {"hold_snm": 480.0, "read_snm": 200.0, "write_margin": 400.0, "standby_current": 10.0}
    with pytest.raises(ReductionError, match="gives no write_margin"):
        reduction.compare_static("tt", full, {key: value for key, value in full.items() if key != "write_margin"})


def test_zero_full_figure_is_refused():
    with pytest.raises(ReductionError):
        reduction.relative("tt", "peak_1_w0_ua", 0.0, 1.0, 0.05)


def test_difference_is_signed_reduced_less_full():
    assert Row("tt", "read_snm", 207.8, 204.3, "2 mV", False).difference == "-3.50 mV"
    assert Row("tt", "peak_1_w0_ua", 200.0, 210.0, "5 %", True).difference == "+5.00 %"


# values of signoff sim

def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhold_snm,tt,487.9,mV,layout\nread_snm,ss_125,194.53,mV,layout\n")
    assert reduction.read_values(path) == {"tt": {"hold_snm": 487.9}, "ss_125": {"read_snm": 194.53}}


@pytest.mark.parametrize("text, message", [
    ("", "holds no figures"),
    ("row,where,value,unit,netlist\n", "holds no figures"),
    ("row,where,value,unit,netlist\nhold_snm,tt,abc,mV,layout\n", "not understood"),
    ("name,corner\nhold_snm,tt\n", "not understood"),
    ("row,where,value,unit,netlist\nhold_snm,tt,1,mV,layout\nhold_snm,tt,2,mV,layout\n", "twice"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReductionError, match=message):
        reduction.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReductionError, match="missing"):
        reduction.read_values(tmp_path / "values.csv")
