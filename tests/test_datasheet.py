import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from skysizer.benches import datasheet, datasheet_plots, march
from skysizer.benches.datasheet import DatasheetError, Figure, Row
from skysizer.benches.datasheet_plots import PlotError
from skysizer.sizing import snm

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/signoff/values_34af0bc.csv"
REPORT = ROOT / "reports/datasheet_spec.md"
FRAGMENT = ROOT / "doc/datasheet/spec_table.rst"
TIMING = ROOT / "doc/datasheet/timing_table.rst"
RUN_COMMAND = "make signoff"


def rows():
    return datasheet.read_rows()


def edited(tmp_path, change):
    lines = FIXTURE.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return datasheet.read_values(path)


# committed tables against the named run

@pytest.mark.parametrize("path, kind", [(REPORT, "markdown"), (FRAGMENT, "fragment")])
def test_committed_table_gives_the_run(path, kind):
    datasheet.check(path.read_text(), rows(), datasheet.read_values(FIXTURE), kind)


@pytest.mark.parametrize("path, kind", [(REPORT, "markdown"), (FRAGMENT, "fragment")])
def test_changed_figure_fails(tmp_path, path, kind):
    values = edited(tmp_path, lambda lines: [line.replace("read_snm,ff_125,146.91", "read_snm,ff_125,145.91")
                                             for line in lines])
    with pytest.raises(DatasheetError, match="row read_snm"):
        datasheet.check(path.read_text(), rows(), values, kind)


@pytest.mark.parametrize("path, kind", [(REPORT, "markdown"), (FRAGMENT, "fragment")])
def test_missing_figure_fails(tmp_path, path, kind):
    values = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("hold_snm,")])
    with pytest.raises(DatasheetError, match="row hold_snm"):
        datasheet.check(path.read_text(), rows(), values, kind)


def test_figure_of_unknown_row_fails(tmp_path):
    values = edited(tmp_path, lambda lines: [*lines, "nokit_row,tt,1.0,mV,layout"])
    with pytest.raises(DatasheetError, match="nokit_row"):
        datasheet.check(REPORT.read_text(), rows(), values)


def test_edited_report_fails():
    text = REPORT.read_text().replace("| 10.891 |", "| 10.892 |")
    with pytest.raises(DatasheetError, match="standby_current"):
        datasheet.check(text, rows(), datasheet.read_values(FIXTURE))


def test_report_without_a_row_fails():
    text = "\n".join(line for line in REPORT.read_text().splitlines() if not line.startswith("| word_line_low "))
    with pytest.raises(DatasheetError, match="word_line_low is not in the report"):
        datasheet.check(text, rows(), datasheet.read_values(FIXTURE))


def test_report_without_table_fails():
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.check("# nothing\n", rows(), datasheet.read_values(FIXTURE))


def test_fixture_rerun_gives_the_committed_tables():
    values = datasheet.read_values(FIXTURE)
    assert datasheet.report(rows(), values, "34af0bc", RUN_COMMAND) == REPORT.read_text()
    assert datasheet.fragment(datasheet.table(rows(), values), datasheet.COLUMNS, "34af0bc") == FRAGMENT.read_text()
    assert datasheet.fragment(datasheet.timing_table(rows(), values), datasheet.TIMING_COLUMNS,
                              "34af0bc") == TIMING.read_text()


def test_committed_timing_table_gives_the_run():
    datasheet.check_timing(TIMING.read_text(), rows(), datasheet.read_values(FIXTURE))


@pytest.mark.parametrize("line, changed", [("tile_precharge_time,ss_125,0.335695", "tile_precharge_time,ss_125,0.345695"),
                                           ("tile_precharge_time,ss_125,0.335695", "tile_precharge_time,ss_125,0.0")])
def test_changed_timing_figure_fails(tmp_path, line, changed):
    values = edited(tmp_path, lambda lines: [text.replace(line, changed) for text in lines])
    with pytest.raises(DatasheetError, match="PRE_N low"):
        datasheet.check_timing(TIMING.read_text(), rows(), values)


def test_missing_timing_figure_fails(tmp_path):
    values = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("sense_resolve_time,")])
    with pytest.raises(DatasheetError, match="sense_resolve_time"):
        datasheet.check_timing(TIMING.read_text(), rows(), values)


def test_timing_interval_of_the_cycle():
    spans = {label: span for label, span, _ in datasheet.intervals(march.TIMINGS["2.5"])}
    assert spans["PRE_N low (precharge)"] == pytest.approx(0.55)
    assert spans["WLEN falling to PRE_N falling (word line off)"] == pytest.approx(0.55)
    assert spans["WE high (write of 0)"] == pytest.approx(1.3)
    assert spans["SAE to Q taken (sense)"] == pytest.approx(1.0)


# garbled figures

@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nhold_snm,tt,488.98\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nhold_snm,tt,488.98,mV\n",
    "row,where,value,unit,netlist\nhold_snm,tt,4x8.98,mV,layout\n",
    "row,where,value,unit,netlist\nhold_snm,tt,nan,mV,layout\n",
    "row,where,value,unit,netlist\n,tt,488.98,mV,layout\n",
    "row,where,value,unit,netlist\nhold_snm,tt,488.98,mV,layout",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_figure_in_another_unit_fails():
    row = Row("read_snm", "mV", 120.0, None, False, "")
    with pytest.raises(DatasheetError, match="in mV"):
        datasheet.worst(row, [Figure("tt", 0.2, "V")])


# worst figure and limits

LEAST = Row("read_snm", "mV", 120.0, None, False, "")
GREATEST = Row("precharge_time", "ns", None, 0.5, False, "")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_minimum_is_the_least(order):
    figures = {1: Figure("tt", 209.02, "mV"), 2: Figure("ff_125", 151.52, "mV")}
    assert datasheet.worst(LEAST, [figures[key] for key in order]).where == "ff_125"


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_of_a_maximum_is_the_greatest(order):
    figures = {1: Figure("tt", 0.242, "ns"), 2: Figure("ss_125", 0.317, "ns")}
    assert datasheet.worst(GREATEST, [figures[key] for key in order]).where == "ss_125"


def test_no_figure_has_no_worst():
    with pytest.raises(DatasheetError):
        datasheet.worst(LEAST, [])


@pytest.mark.parametrize("row, value, status", [
    (LEAST, 119.99, "missed"), (LEAST, 120.0, "met"),
    (GREATEST, 0.50001, "missed"), (GREATEST, 0.5, "met"),
    (Row("bitcell_area_stretch", "um2", None, 6.0, True, ""), 6.01, "missed (stretch)"),
])
def test_status_just_past_the_limit(row, value, status):
    line = datasheet.cells(row, [Figure("tt", value, row.unit)])
    assert line[-1] == status
    assert (float(line[5]) < 0) == status.startswith("missed")


def test_row_without_figure_says_so():
    assert datasheet.cells(LEAST, None)[2:] == ["", "mV", "", "", "not in the run"]


# specification files

def write_config(tmp_path, limits, own=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/limits.toml").write_text(limits)
    config = tmp_path / "signoff/config.toml"
    config.write_text(f'include = "signoff/limits.toml"\n{own}')
    return config


def test_rows_come_from_both_files_in_order(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "a"\nmin = 1\nunit = "mV"\n',
                          '[[spec]]\nname = "b"\nmax = 2\nunit = "ns"\nstretch = true\n')
    found = datasheet.read_rows(config)
    assert [(row.name, row.minimum, row.maximum, row.stretch) for row in found] == [
        ("a", 1.0, None, False), ("b", None, 2.0, True)]


@pytest.mark.parametrize("limits", [
    '[[spec]]\nname = "a"\nmin = 1\nmax = 2\n',
    '[[spec]]\nname = "a"\n',
    '[[spec]]\nname = "a"\nmin = "1"\n',
    '[[spec]]\nname = "a"\nmin = 1\n[[spec]]\nname = "a"\nmax = 1\n',
    '[[spec\n',
    '',
])
def test_bad_specification_fails(tmp_path, limits):
    with pytest.raises(DatasheetError):
        datasheet.read_rows(write_config(tmp_path, limits))


def test_missing_include_fails(tmp_path):
    config = write_config(tmp_path, '[[spec]]\nname = "a"\nmin = 1\n')
    (tmp_path / "signoff/limits.toml").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_rows(config)


def test_check_command_on_the_fixture(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(FIXTURE, run / "spec/values.csv")
    assert datasheet.main([str(run), "--commit", "34af0bc", "--check"]) == 0
    (run / "spec/values.csv").write_text(FIXTURE.read_text().replace("write_margin,ss_m40,388.599",
                                                                     "write_margin,ss_m40,387.599"))
    assert datasheet.main([str(run), "--commit", "34af0bc", "--check"]) == 1


def test_command_refuses_a_bad_commit(tmp_path):
    assert datasheet.main([str(tmp_path), "--commit", "nokit"]) == 1


# plots

def symmetric_curves(folder, kind="read", span=1.2, step=0.005):
    forced = np.round(np.arange(-0.02, span + step / 2, step), 6)
    read = 0.2 + (span - 0.2) / (1 + np.exp((forced - 0.55) * 25))
    for name in snm.CURVES[kind]:
        (folder / name).write_text("".join(f"{x:.6e} {y:.6e}\n" for x, y in zip(forced, read)))


def test_butterfly_plot_and_its_figure(tmp_path):
    symmetric_curves(tmp_path, "read")
    symmetric_curves(tmp_path, "hold")
    forward, reverse = (snm.read_curve(tmp_path / name, 1.2, release=True, max_step=0.005)
                        for name in snm.CURVES["read"])
    found = 1e3 * snm.lobes(forward, reverse).snm
    out = datasheet_plots.butterfly(tmp_path, "tt", round(found, 2), "case", tmp_path / "b.png")
    assert out.stat().st_size > 1000
    with pytest.raises(PlotError, match="the run's figure"):
        datasheet_plots.butterfly(tmp_path, "tt", round(found, 2) + 0.01, "case", tmp_path / "c.png")


def test_butterfly_without_curves_fails(tmp_path):
    with pytest.raises(PlotError):
        datasheet_plots.butterfly(tmp_path, "tt", 150.0, "case", tmp_path / "b.png")


def write_samples(folder, values):
    for index, value in enumerate(values, 1):
        (folder / f"tt_sample_{index}").mkdir(parents=True)
        text = "unset_cells = 0\nflipped_cells = 0\n" + (f"read_snm_mv = {value:.2f}\n" if value is not None else "")
        (folder / f"tt_sample_{index}" / "command.log").write_text(text)


def test_histogram_of_samples(tmp_path):
    values = [190.0, 200.0, 210.0, 205.0]
    write_samples(tmp_path, values)
    low = datasheet_plots.three_sigma(values)
    assert datasheet_plots.histogram(tmp_path, 4, low, 30, "case", tmp_path / "h.png").is_file()
    with pytest.raises(PlotError, match="mean less three sigma"):
        datasheet_plots.histogram(tmp_path, 4, low + 0.01, 30, "case", tmp_path / "h.png")


@pytest.mark.parametrize("values, samples", [([190.0, 200.0, None], 3), ([190.0, 200.0], 3),
                                             ([190.0, 200.0, 210.0], 2)])
def test_missing_or_extra_sample_fails(tmp_path, values, samples):
    write_samples(tmp_path, values)
    with pytest.raises(PlotError):
        datasheet_plots.sample_figures(tmp_path, samples)


def test_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [190.0, 200.0])
    (tmp_path / "tt_sample_2/command.log").write_text("read_snm_mv = 2o0.00\n")
    with pytest.raises(PlotError, match="not a number"):
        datasheet_plots.sample_figures(tmp_path, 2)


def march_run(folder, stop_ns=61.0):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(march.DECK, folder / "run.sp")
    names = ["time", "pin", "bond", *[f"v(q{bit})" for bit in range(16)]]
    lines = [" ".join(names)]
    for time_ns in np.linspace(0, stop_ns, 245):
        current = 1e-4 * math.sin(time_ns)
        lines.append(" ".join(f"{value:.6e}" for value in [time_ns * 1e-9, current, current, *[0.6] * 16]))
    (folder / march.WAVEFORM).write_text("\n".join(lines) + "\n")
    return folder


def test_march_window_plot(tmp_path):
    folder = march_run(tmp_path / "run")
    assert datasheet_plots.march_window(folder, march.DECK, "case", tmp_path / "m.png").is_file()


def test_march_window_of_another_stimulus_fails(tmp_path):
    folder = march_run(tmp_path / "run")
    text = (folder / "run.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("vsae "))
    (folder / "run.sp").write_text(text.replace(line, line.replace("7.4n", "7.3n", 1)))
    with pytest.raises(PlotError, match="otherwise"):
        datasheet_plots.march_window(folder, march.DECK, "case", tmp_path / "m.png")


def test_march_window_of_a_cut_waveform_fails(tmp_path):
    folder = march_run(tmp_path / "run", stop_ns=12.0)
    with pytest.raises(PlotError, match="ends"):
        datasheet_plots.march_window(folder, march.DECK, "case", tmp_path / "m.png")


def test_march_window_without_waveform_fails(tmp_path):
    folder = march_run(tmp_path / "run")
    (folder / march.WAVEFORM).unlink()
    with pytest.raises(PlotError, match="missing"):
        datasheet_plots.march_window(folder, march.DECK, "case", tmp_path / "m.png")
