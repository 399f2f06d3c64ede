import re

import pytest

from skysizer.benches import costprobe
from skysizer.benches.costprobe import CostError, Run, Split


def run(length_ns, cpu_s, cores="any", wall_s=None, netlist="full"):
    return Run(length_ns, cores, cpu_s, cpu_s if wall_s is None else wall_s, int(100 * length_ns), 1.0, 2.0, netlist)


FIGURES_20 = {"points": "2104", "unset_cells": "0", "r7c6_v": "-1.2", "r7c7_v": "-1.2", "r8c7_v": "1.2",
              "q7_max_v": "1.2", "q7_end_v": "0.0002", "pin_peak_ua": "256.7"}
ACCOUNTS_20 = {"Circuit Equations": "15632", "Transient iterations": "6512", "Rejected timepoints": "3",
               "Total analysis time (seconds)": "700.5", "Transient analysis time": "680.2",
               "Transient load time": "410.1", "Transient factor time": "150.3", "Transient solve time": "40.7"}


def log_of(figures, accounts=ACCOUNTS_20):
    lines = {**accounts, "Transient iterations for the last time point": "0", **figures}
    return "No. of Data Rows : 2104\n" + "".join(f"{name} = {value}\n" for name, value in lines.items())


# setup and cost per ns

def test_split_gives_setup_and_cost_per_ns():
    found = costprobe.split(run(5, 30 + 5 * 20), run(20, 30 + 20 * 20))
    assert found.per_ns == pytest.approx(20)
    assert found.setup_s == pytest.approx(30)


@pytest.mark.parametrize("longer", [5, 4])
def test_split_refuses_a_longer_run_that_is_not_longer(longer):
    with pytest.raises(CostError, match="not longer"):
        costprobe.split(run(5, 100), run(longer, 400))


@pytest.mark.parametrize("cpu_s", [100, 90])
def test_split_refuses_a_longer_run_without_more_cpu(cpu_s):
    with pytest.raises(CostError, match="no more than"):
        costprobe.split(run(5, 100), run(20, cpu_s))


def test_wall_split_uses_wall_time():
    found = costprobe.wall_split(run(5, 100, wall_s=60), run(20, 400, wall_s=120))
    assert found.per_ns == pytest.approx(4)
    assert found.setup_s == pytest.approx(40)


# reduced against full

def both(cores="any", full=(30, 30), reduced=(6, 3)):
    """Runs of both netlists whose splits are the given setup and CPU per ns."""
    return [run(length, setup + per_ns * length, cores, netlist=netlist)
            for netlist, (setup, per_ns) in (("full", full), ("reduced", reduced)) for length in (5, 20)]


def test_ratio_by_hand():
    found = costprobe.ratio(Split(30, 30), Split(6, 3))
    assert found.per_ns == pytest.approx(0.1)
    assert found.setup == pytest.approx(0.2)


def test_ratio_is_reduced_over_full_whichever_is_larger():
    found = costprobe.ratio(Split(6, 3), Split(30, 30))
    assert found.per_ns == pytest.approx(10)
    assert found.setup == pytest.approx(5)


def test_ratios_from_made_up_runs():
    found = costprobe.ratios(both() + both("0,1", full=(40, 20), reduced=(4, 5)))
    assert found["any"].per_ns == pytest.approx(0.1) and found["any"].setup == pytest.approx(0.2)
    assert found["0,1"].per_ns == pytest.approx(0.25) and found["0,1"].setup == pytest.approx(0.1)


@pytest.mark.parametrize("flip", [False, True])
def test_ratios_pair_the_short_and_long_runs_in_either_order(flip):
    runs = both()
    found = costprobe.ratios(runs[::-1] if flip else runs)
    assert found["any"].per_ns == pytest.approx(0.1)
    short, long = costprobe.pairs(runs[::-1] if flip else runs)["reduced", "any"]
    assert (short.length_ns, long.length_ns) == (5, 20)


@pytest.mark.parametrize("netlist", ["full", "reduced"])
def test_ratios_need_both_netlists(netlist):
    runs = [each for each in both() if each.netlist != netlist]
    with pytest.raises(CostError, match=netlist):
        costprobe.ratios(runs)


def test_ratios_need_both_netlists_on_each_core_setting():
    runs = both() + [each for each in both("0,1") if each.netlist == "full"]
    with pytest.raises(CostError, match="reduced netlist on cores 0,1"):
        costprobe.ratios(runs)


@pytest.mark.parametrize("full", [Split(0, 30), Split(-5, 30)])
def test_ratio_refuses_a_full_split_without_setup(full):
    with pytest.raises(CostError, match="no ratio"):
        costprobe.ratio(full, Split(6, 3))


# logs

def test_a_good_log_reads():
    found = costprobe.read_log(log_of(FIGURES_20), 20)
    assert found["points"] == 2104
    assert found["pin_peak_ua"] == pytest.approx(256.7)
    assert found["iterations"] == 6512 and found["load_s"] == pytest.approx(410.1)


@pytest.mark.parametrize("label, value", [("Transient load time", None), ("Transient analysis time", "0"),
                                          ("Transient analysis time", "800"), ("Circuit Equations", "-nan")])
def test_a_missing_or_garbled_account_fails(label, value):
    accounts = {name: given for name, given in ACCOUNTS_20.items() if name != label or value is not None}
    if value is not None:
        accounts[label] = value
    with pytest.raises(CostError):
        costprobe.read_log(log_of(FIGURES_20, accounts), 20)


def test_the_short_run_expects_the_first_write():
    figures = FIGURES_20 | {"r7c6_v": "1.2", "r7c7_v": "1.2", "q7_max_v": "0.001", "q7_end_v": "0.001"}
    assert costprobe.read_log(log_of(figures), 5)["r7c7_v"] == pytest.approx(1.2)
    with pytest.raises(CostError, match="r7c6"):
        costprobe.read_log(log_of(figures), 20)


@pytest.mark.parametrize("log", ["", "ngspice stopped\n", log_of({**FIGURES_20, "points": "many"}),
                                 log_of(FIGURES_20) + "points = 2104\n",
                                 log_of({name: value for name, value in FIGURES_20.items() if name != "pin_peak_ua"}),
                                 log_of({**FIGURES_20, "pin_peak_ua": "nan"})])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(CostError):
        costprobe.read_log(log, 20)


@pytest.mark.parametrize("name, value, message", [
    ("points", "1", "time points"), ("points", "2104.5", "time points"), ("unset_cells", "3", "did not start"),
    ("r7c7_v", "1.2", "r7c7"), ("r7c7_v", "-0.4", "r7c7"), ("r8c7_v", "-1.2", "r8c7"),
    ("q7_max_v", "0.3", "reads 1"), ("q7_end_v", "1.2", "after reading 0"), ("pin_peak_ua", "0", "pin"),
])
def test_a_void_run_fails(name, value, message):
    with pytest.raises(CostError, match=message):
        costprobe.read_log(log_of(FIGURES_20 | {name: value}), 20)


# deck

def test_committed_deck_is_the_generator_output():
    committed = (costprobe.BENCHES / f"{costprobe.NAME}.sp").read_text()
    assert committed == costprobe.deck_text(), "benches/tile_cost.sp differs, run make cost"
    lines = committed.splitlines()
    assert lines[0] == costprobe.TITLE and lines[1] == f"* {costprobe.GENERATOR}"
    assert lines[-1] == ".end"


def test_deck_holds_the_package_model_and_the_supplies():
    lines = set(costprobe.deck_text().splitlines())
    for element in ("vsupply supply 0 {vdd}", "rbond supply bond 0.1", "lbond bond pad 1n", "cbypass pad 0 500f",
                    "vpin pad vdd_cell 0", "vperiphery vdd 0 {vdd}", ".options klu", ".tran 10p 20n 0 10p"):
        assert element in lines
    tile = next(line for line in lines if line.startswith("xdut "))
    assert tile.split()[-4:] == ["vdd", "vdd_cell", "0", "sram6t_16x16"]


def test_deck_sets_every_cell_and_latch_by_ic_on_flat_names():
    text = costprobe.deck_text()
    terms = [term for line in text.splitlines() if line.startswith(".ic ") for term in line.split()[1:]]
    assert len(terms) == 2 * 256 + 2 * 16
    assert "v(xdut.xr7c7_q)=0" in terms and "v(xdut.xr7c6_q)={vdd}" in terms
    assert "v(xdut.xsa3_qn)={vdd}" in terms and "v(q3)=0" in terms
    assert not re.search(r"xdut\.\w+\.\w+", text)
    assert "uic" not in text


def test_deck_runs_one_thread():
    lines = costprobe.deck_text().splitlines()
    assert lines.index("set num_threads=1") < lines.index("run")


def points_of(source):
    tokens = source.split("pwl(")[1].rstrip(")").split()
    return [(float(time.removesuffix("n")), level) for time, level in zip(tokens[::2], tokens[1::2])]


def test_each_operation_opens_with_precharge():
    source = next(line for line in costprobe.stimulus() if line.startswith("vpre_n "))
    low = {time for time, level in points_of(source) if level == "0"}
    for index in range(len(costprobe.OPERATIONS)):
        start = index * costprobe.OPERATION_NS
        assert (start + costprobe.EDGE_NS if index else 0) in low
        assert start + costprobe.PRECHARGE_NS in low


def test_lengths_change_the_tran_line_alone():
    text = costprobe.deck_text()
    short = costprobe.with_length(text, 5)
    changed = [(a, b) for a, b in zip(text.splitlines(), short.splitlines()) if a != b]
    assert changed == [(".tran 10p 20n 0 10p", ".tran 10p 5n 0 10p")]


@pytest.mark.parametrize("length_ns", [0, 7, 25])
def test_a_length_off_the_operations_fails(length_ns):
    with pytest.raises(CostError):
        costprobe.with_length(costprobe.deck_text(), length_ns)


def test_a_deck_without_its_tran_line_fails():
    with pytest.raises(CostError, match="tran"):
        costprobe.with_length(costprobe.deck_text().replace(".tran 10p 20n 0 10p", ".tran 1p 20n"), 5)


# netlist and report

def test_the_netlist_must_be_the_extraction_with_parasitics(tmp_path):
    path = tmp_path / "sram6t_16x16.spice"
    with pytest.raises(CostError, match="missing"):
        costprobe.check_netlist(path)
    path.write_text("* sram6t_16x16\n.subckt sram6t_16x16 VDD\nR0 a b 1\nC0 a 0 1f\n.ends\n")
    with pytest.raises(CostError, match="Magic"):
        costprobe.check_netlist(path)
    path.write_text("* sram6t_16x16, extracted by Magic\n.subckt sram6t_16x16 VDD\nX0 a b c d sg13_lv_nmos\n.ends\n")
    with pytest.raises(CostError, match="parasitic"):
        costprobe.check_netlist(path)
    path.write_text("* sram6t_16x16, extracted by Magic\n.subckt sram6t_16x16 VDD\nR0 a b 1\nC0 a 0 1f\n.ends\n")
    assert costprobe.check_netlist(path) == path


BODY = ".subckt sram6t_16x16 VDD\nR0 a b 1\nC0 a 0 1f\n.ends\n"


def test_the_reduced_netlist_is_known_by_its_first_line(tmp_path):
    path = tmp_path / "sram6t_16x16.spice"
    path.write_text(costprobe.HEADERS["reduced"] + "\n* largest grounded coupling fraction 0.1651 (PRE_N)\n" + BODY)
    assert costprobe.check_netlist(path, "reduced") == path
    with pytest.raises(CostError, match="Magic extraction"):
        costprobe.check_netlist(path, "full")


def test_the_full_netlist_is_not_taken_for_the_reduced_one(tmp_path):
    path = tmp_path / "sram6t_16x16.spice"
    path.write_text("* sram6t_16x16, extracted by Magic\n" + BODY)
    with pytest.raises(CostError, match="not the reduction"):
        costprobe.check_netlist(path, "reduced")


@pytest.mark.parametrize("netlist", ["full", "reduced"])
@pytest.mark.parametrize("first", ["* sram6t_16x16", "* sram6t_16x16, reduced by hand",
                                   "* sram6t_8x8, extracted by Magic"])
def test_a_netlist_that_is_neither_fails(tmp_path, netlist, first):
    path = tmp_path / "sram6t_16x16.spice"
    path.write_text(first + "\n" + BODY)
    with pytest.raises(CostError, match="is not the"):
        costprobe.check_netlist(path, netlist)


def test_a_missing_reduced_netlist_fails(tmp_path):
    with pytest.raises(CostError, match="missing; python3 -m skysizer.reduce writes it"):
        costprobe.check_netlist(tmp_path / "sram6t_16x16.spice", "reduced")


def test_a_missing_reduced_netlist_stops_the_probe_before_any_run(tmp_path, monkeypatch):
    full = tmp_path / "full.spice"
    full.write_text("* sram6t_16x16, extracted by Magic\n" + BODY)
    monkeypatch.setattr(costprobe, "NETLISTS", {"full": full, "reduced": tmp_path / "reduced.spice"})
    monkeypatch.setattr(costprobe, "write", lambda: pytest.fail("the deck was written"))
    monkeypatch.setattr(costprobe, "probe", lambda *args: pytest.fail("a run started"))
    with pytest.raises(CostError, match="missing"):
        costprobe.main(["--out", str(tmp_path / "report.md"), "--folder", str(tmp_path)])
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("netlist", ["full", "reduced"])
def test_probe_gives_the_runner_the_netlist_and_the_deck_unchanged(tmp_path, monkeypatch, netlist):
    paths = {name: tmp_path / f"{name}.spice" for name in ("full", "reduced")}
    paths["full"].write_text("* sram6t_16x16, extracted by Magic\n" + BODY)
    paths["reduced"].write_text(costprobe.HEADERS["reduced"] + "\n" + BODY)
    monkeypatch.setattr(costprobe, "NETLISTS", paths)
    given = {}

    def run_deck(text, folder, netlists, **options):
        given.update(text=text, netlists=netlists, options=options)
        return log_of(FIGURES_20)

    monkeypatch.setattr(costprobe.spicerun, "run_deck", run_deck)
    found, figures = costprobe.probe(20, tmp_path / "run", "0,1", netlist)
    assert given["netlists"] == {"sram6t_16x16": paths[netlist]}
    assert given["text"] == (costprobe.BENCHES / f"{costprobe.NAME}.sp").read_text()
    assert given["options"]["launcher"] == ("taskset", "-c", "0,1")
    assert found.netlist == netlist and found.cores == "0,1" and found.points == 2104


def test_report_names_the_run_and_derives_both_splits():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    runs = [(run(5, 130), figures), (run(20, 430), figures),
            (run(5, 140, "0,1"), figures), (run(20, 470, "0,1"), figures),
            (run(5, 13, netlist="reduced"), figures), (run(20, 43, netlist="reduced"), figures),
            (run(5, 21, "0,1", netlist="reduced"), figures), (run(20, 54, "0,1", netlist="reduced"), figures)]
    text = costprobe.report(runs, "make cost", "abc1234", 8)
    assert "`make cost` at commit abc1234, on" in text and "8 cores" in text
    assert "| full | any | 30.0 | 20.00 |" in text
    assert "| full | 0,1 | 30.0 | 22.00 |" in text
    assert "| reduced | any | 3.0 | 2.00 |" in text
    assert "| reduced | 0,1 | 10.0 | 2.20 |" in text
    assert "| any | 0.100 | 0.100 |" in text
    assert "| 0,1 | 0.333 | 0.100 |" in text
    assert text.count("| full | 20 | 0,1 |") == 3
    assert text.count("| reduced | 20 | 0,1 |") == 3
    assert "| full | 20 | any | 15632 | 20.3 | 680.2 | 410.1 | 150.3 | 40.7 | 6512 | 3 |" in text


def test_report_names_the_pinned_cores_it_was_given():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    runs = [(each, figures) for each in both() + both("2,3")]
    assert "under `taskset -c 0,1`" in costprobe.report(runs, "make cost", "abc1234", 8)
    text = costprobe.report(runs, "make cost", "abc1234", 8, pinned="2,3")
    assert "under `taskset -c 2,3`" in text and "taskset -c 0,1" not in text


def test_report_rows_do_not_depend_on_the_run_order():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    runs = [(each, figures) for each in both() + both("0,1")]
    forward = costprobe.report(runs, "make cost", "abc1234", 8)
    backward = costprobe.report(runs[::-1], "make cost", "abc1234", 8)
    tables = [[line for line in text.splitlines() if line.startswith(("| full | any |", "| any |"))]
              for text in (forward, backward)]
    assert tables[0] == tables[1] == ["| full | any | 30.0 | 30.00 | 30.0 | 30.00 |", "| any | 0.200 | 0.100 |"]


def test_report_says_when_the_tree_holds_changes():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    text = costprobe.report([(each, figures) for each in both()], "make cost", "abc1234", 8, changed=True)
    assert "at commit abc1234, with changes not yet committed in the working tree, on" in text


def test_report_refuses_runs_of_one_netlist():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    runs = [(run(5, 130), figures), (run(20, 430), figures)]
    with pytest.raises(CostError, match="reduced"):
        costprobe.report(runs, "make cost", "abc1234", 8)
