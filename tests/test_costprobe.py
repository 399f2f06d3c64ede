import re

import pytest

from skysizer import costprobe
from skysizer.costprobe import CostError, Run


def run(length_ns, cpu_s, cores="any", wall_s=None):
    return Run(length_ns, cores, cpu_s, cpu_s if wall_s is None else wall_s, int(100 * length_ns), 1.0, 2.0)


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


def test_report_names_the_run_and_derives_both_splits():
    figures = costprobe.read_log(log_of(FIGURES_20), 20)
    runs = [(run(5, 130), figures), (run(20, 430), figures),
            (run(5, 140, "0,1"), figures), (run(20, 470, "0,1"), figures)]
    text = costprobe.report(runs, "make cost", "abc1234", 8)
    assert "`make cost` at commit abc1234" in text and "8 cores" in text
    assert "| any | 30.0 | 20.00 |" in text
    assert "| 0,1 | 30.0 | 22.00 |" in text
    assert text.count("| 20 | 0,1 |") == 3
    assert "| 20 | any | 15632 | 20.3 | 680.2 | 410.1 | 150.3 | 40.7 | 6512 | 3 |" in text
