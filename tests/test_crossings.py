import fnmatch
from pathlib import Path

import pytest

from skysizer.benches import crossings, crossings_report, crossings_run
from skysizer.benches.crossings import Case, CrossingError, Crossing
from skysizer.sizing import agreement, cell_sizes, cellmodel

CASES = Path(__file__).parent / "cases" / "crossings"


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in crossings.load_rows()}


@pytest.fixture(scope="module")
def found():
    return crossings.load_crossings()


# configuration

def test_every_bench_runs_at_every_crossing_and_the_march_alone_at_the_package_ones(found):
    plain = [crossing for crossing in found if not crossing.package]
    package = [crossing for crossing in found if crossing.package]
    assert len(plain) == 14 and len(package) == 8
    assert all(crossing.benches() == tuple(crossings.BENCHES) for crossing in plain)
    assert all(crossing.benches() == ("march",) for crossing in package)
    split = {crossing.name: (crossing.vdd, crossing.vdd_cell) for crossing in plain if crossing.vdd != crossing.vdd_cell}
    assert split["ff_125_cell_1v08"] == (1.2, 1.08) and split["ff_125_vdd_1v08"] == (1.08, 1.2)
    assert len(split) == 8


def test_limits_come_from_the_configuration(rows):
    assert rows["cell_read_snm"].minimum == 120 and rows["cell_read_snm"].maximum is None
    assert rows["precharge_time"].maximum == 0.5
    assert "cell_read_snm_3sigma" not in rows
    assert not rows["standby_current"].judged and rows["tile_standby_cells_set"].judged


def test_a_package_corner_with_one_parameter_is_refused(tmp_path):
    config = tmp_path / "partial.toml"
    config.write_text('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\nparams = {cbypass = 4e-13}\n')
    with pytest.raises(CrossingError, match="alone"):
        crossings.load_crossings(config)


def test_a_corner_named_twice_is_refused(tmp_path):
    corner = '[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\n'
    config = tmp_path / "twice.toml"
    config.write_text(corner * 2)
    with pytest.raises(CrossingError, match="twice"):
        crossings.load_crossings(config)


def test_a_missing_include_is_refused(tmp_path):
    config = tmp_path / "lost.toml"
    config.write_text('include = "signoff/nokit.toml"\n[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\n')
    with pytest.raises(CrossingError, match="no such file"):
        crossings.load_rows(config)


def test_plan_adds_the_package_references_and_the_schematic_runs(found):
    tasks = crossings_run.plan(found, crossings.reference_corners())
    references = {task.corner for task in tasks if task.corner in ("ss_m40", "ff_125")}
    assert references == {"ss_m40", "ff_125"}
    assert all(task.bench == "march" for task in tasks if task.corner in references)
    assert sum(task.schematic for task in tasks) == 8
    assert len(tasks) == 14 * 11 + 8 + 2 + 8


# limits, just past each side

@pytest.mark.parametrize("name, offset, met", [("cell_read_snm", -0.01, False), ("cell_read_snm", 0.0, True),
                                               ("cell_read_snm", 0.01, True), ("precharge_time", 0.0001, False),
                                               ("precharge_time", 0.0, True), ("precharge_time", -0.0001, True)])
def test_a_figure_just_past_its_limit(rows, name, offset, met):
    row = rows[name]
    limit = row.minimum if row.minimum is not None else row.maximum
    assert row.met(limit + offset) is met


# figures of a run

def test_values_are_read_by_row_and_crossing(rows):
    values = crossings.read_values(CASES / "values_good.csv")
    assert crossings.figure_of(values, rows["sense_resolve_time"], "ff_125_cell_1v08") == pytest.approx(0.271785)
    assert crossings.figure_of(values, rows["sense_resolve_time"], "ff_125") is None


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "not a number"), ("values_header.csv", "header"),
                                           ("values_short.csv", "fields"), ("values_nan.csv", "not finite"),
                                           ("values_empty.csv", "header"), ("values_missing.csv", "no such file")])
def test_a_garbled_or_missing_values_file_fails(name, message):
    with pytest.raises(CrossingError, match=message):
        crossings.read_values(CASES / name)


def test_two_values_of_one_row_at_one_crossing_fail(rows):
    values = {"cell_read_snm": [("fs_125", 130.0), ("fs_125 split=1", 131.0)]}
    with pytest.raises(CrossingError, match="2 values"):
        crossings.figure_of(values, rows["cell_read_snm"], "fs_125")


# listed misses

def test_listed_misses_are_read_from_their_list():
    listed = crossings.load_listed(CASES / "pending_good")
    assert listed == {("cell_read_snm", "*_cell_1v08"): "VDD_CELL below VDD",
                      ("write_pull_0", "ss_m40_1v08"): "slow and cold at 1.08 V"}


@pytest.mark.parametrize("name, message", [("pending_no_reason", "no reason"), ("pending_malformed", "ROW:CROSSING"),
                                           ("pending_missing", "no such file")])
def test_a_malformed_listing_fails(name, message):
    with pytest.raises(CrossingError, match=message):
        crossings.load_listed(CASES / name)


def test_the_committed_listing_names_known_rows_and_crossings(rows, found):
    names = {crossing.name for crossing in found}
    for row, pattern in crossings.load_listed():
        assert row in rows or row in crossings.BENCHES
        assert any(fnmatch.fnmatchcase(name, pattern) for name in names)


# verdicts

def crossing(name="fs_125"):
    return Crossing(name, "fs", 1.2, 125.0)


def judge(rows, value, listed=None, name="fs_125"):
    listed = listed or {}
    values = {(bench, name): {"cell_read_snm": [(name, value)]} if value is not None else None
              for bench in crossings.BENCHES}
    found = crossings.cases([rows["cell_read_snm"]], [crossing(name)], values, listed)
    return found, crossings.failures(found, listed)


def test_a_met_case_passes(rows):
    found, problems = judge(rows, 120.0)
    assert [case.status for case in found] == ["met"] and problems == []


def test_a_missed_case_fails_unless_listed(rows):
    _, problems = judge(rows, 119.99)
    assert len(problems) == 1 and "at least 120" in problems[0]
    found, problems = judge(rows, 82.41, {("cell_read_snm", "fs_*"): "below VDD"})
    assert [case.status for case in found] == ["missed, listed"] and problems == []


def test_a_listed_case_that_is_met_fails(rows):
    _, problems = judge(rows, 130.0, {("cell_read_snm", "fs_125"): "was low"})
    assert len(problems) == 1 and "drop it" in problems[0]


def test_a_bench_name_lists_every_row_of_the_bench(rows):
    values = {(bench, "fs_125"): None for bench in crossings.BENCHES}
    listed = {("column_write", "fs_125"): "the write fails"}
    ours = [row for row in rows.values() if row.bench == "column_write"]
    found = crossings.cases(ours + [rows["cell_read_snm"]], [crossing()], values, listed)
    assert {case.row.name: case.status for case in found} == {
        **{row.name: "no figure, listed" for row in ours}, "cell_read_snm": "no figure"}
    assert len(crossings.failures(found, listed)) == 1


def test_a_listing_that_names_no_case_fails(rows):
    _, problems = judge(rows, 130.0, {("cell_read_snm", "nokit_*"): "no such corner"})
    assert len(problems) == 1 and "names no case" in problems[0]


def test_a_run_that_did_not_finish_fails_unless_listed_as_stopping(rows):
    found, problems = judge(rows, None)
    assert [case.status for case in found] == ["no figure"] and "did not finish" in problems[0]
    found, problems = judge(rows, None, {("cell_read_snm", "fs_125"): "the latch stalls"})
    assert [case.status for case in found] == ["no figure, listed"] and problems == []


def test_a_run_without_its_row_fails(rows):
    values = {(bench, "fs_125"): {"cell_hold_snm": [("fs_125", 443.0)]} for bench in crossings.BENCHES}
    found = crossings.cases([rows["cell_read_snm"]], [crossing()], values, {})
    assert crossings.failures(found, {}) and found[0].value is None


def test_a_row_set_at_named_corners_is_shown_and_not_judged(rows):
    values = {(bench, "fs_125"): {"standby_current": [("fs_125", 900.0)]} for bench in crossings.BENCHES}
    found = crossings.cases([rows["standby_current"]], [crossing()], values, {})
    assert [case.status for case in found] == ["not judged"] and crossings.failures(found, {}) == []


@pytest.mark.parametrize("first, second", [(82.4, 70.0), (70.0, 82.4)])
def test_worst_picks_the_least_margin_in_either_order(rows, first, second):
    found = [Case(rows["cell_read_snm"], "a", first), Case(rows["cell_read_snm"], "b", second)]
    assert crossings.worst(found, "cell_read_snm").value == 70.0


@pytest.mark.parametrize("first, second", [(0.51, 0.49), (0.49, 0.51)])
def test_worst_of_a_maximum_row_picks_the_greatest(rows, first, second):
    found = [Case(rows["precharge_time"], "a", first), Case(rows["precharge_time"], "b", second)]
    assert crossings.worst(found, "precharge_time").value == 0.51


# split supply against the table model

def split_case(spice, model, swapped):
    return crossings_run.SplitCase(Crossing("ff_125_cell_1v08", "ff", 1.2, 125.0, (("vdd_cell", 1.08),)),
                                   spice, model, swapped)


@pytest.mark.parametrize("gap, agrees", [(4.99, True), (-4.99, True), (5.01, False), (-5.01, False)])
def test_split_model_gap_just_past_the_agreement_limit(gap, agrees):
    assert agreement.MARGIN_LIMIT_MV == 5.0
    assert (split_case(82.0, 82.0 + gap, 198.0).problem == "") is agrees


def test_a_swapped_supply_within_the_limit_fails():
    assert "exchanged" in split_case(82.0, 82.5, 86.0).problem


def test_a_split_run_without_a_figure_fails():
    assert "no read SNM" in split_case(None, 82.0, 198.0).problem


def test_the_model_holds_vdd_cell_apart_from_the_access_level():
    sizes = cell_sizes.read_sizes()
    alike = cellmodel.butterfly(cellmodel.cell(sizes, "ff_125"), read=True).snm
    same = cellmodel.butterfly(cellmodel.cell(sizes, "ff_125", lines=1.2), read=True).snm
    low = cellmodel.butterfly(cellmodel.cell(sizes, "ff_125", vdd=1.08, lines=1.2), read=True).snm
    high = cellmodel.butterfly(cellmodel.cell(sizes, "ff_125", vdd=1.2, lines=1.08), read=True).snm
    assert same == alike and low < alike - 0.03 and high > alike + 0.03
    write = cellmodel.write_margin(cellmodel.cell(sizes, "sf_m40"))
    assert cellmodel.write_margin(cellmodel.cell(sizes, "sf_m40", lines=1.08)) < write - 0.1


def test_the_swapped_model_runs_the_other_way():
    sizes = cell_sizes.read_sizes()
    split = Crossing("ff_125_cell_1v08", "ff", 1.2, 125.0, (("vdd_cell", 1.08),))
    assert crossings_run.model_read_snm(sizes, split) < 100 < crossings_run.model_read_snm(sizes, split, swapped=True)


# report

def test_the_analysis_section_is_kept(tmp_path):
    old = tmp_path / "crossings.md"
    old.write_text(f"# Old\n\ntext\n\n{crossings_report.ANALYSIS}\n\nby hand\n\n## Runs\n\nold runs\n")
    assert crossings_report.kept_analysis(old) == f"{crossings_report.ANALYSIS}\n\nby hand\n"
    assert crossings_report.kept_analysis(tmp_path / "none.md") == ""


# run records

@pytest.mark.parametrize("text, done", [('{"returncode": 1, "cpu_s": 3.0}', True), ('{"cpu_s": 3.0}', False),
                                        ('{"returncode": 0', False), (None, False)])
def test_only_a_whole_record_counts_as_a_finished_run(tmp_path, text, done):
    task = crossings_run.Task("cell_write", "fs_125")
    path = crossings_run.record_path(task, tmp_path)
    if text is not None:
        path.parent.mkdir(parents=True)
        path.write_text(text)
    assert crossings_run.finished(task, tmp_path) is done


def test_a_run_without_values_reads_as_none(tmp_path):
    assert crossings_run.values_of(crossings_run.Task("cell_write", "fs_125"), tmp_path) is None
