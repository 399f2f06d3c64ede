import re
import subprocess

import pytest

from skysizer.benches import address, march, tiledecks
from skysizer.sizing import spicerun


def test_words_are_one_hot_with_d0_first():
    assert address.word(0) == "1" + "0" * 15
    assert address.word(15) == "0" * 15 + "1"
    assert len({address.word(row) for row in range(16)}) == 16


@pytest.mark.parametrize("row", [-1, 16])
def test_no_word_outside_the_rows(row):
    with pytest.raises(address.AddressError):
        address.word(row)


def test_writes_come_before_reads_in_ascending_order():
    found = address.operations()
    assert found[:16] == [("write", row) for row in range(16)]
    assert found[16:] == [("read", row) for row in range(16)]


def test_data_holds_the_last_written_word_through_the_reads():
    words = address.data_words(address.operations())
    assert words[3] == address.word(3)
    assert set(words[16:]) == {address.word(15)}


def test_no_address_word_equals_a_checkerboard_row():
    board = march.checkerboard()
    assert not {address.word(row) for row in range(16)} & set(board.values())


def test_deck_reads_every_row_and_counts_wrong_words():
    text = address.deck_text()
    assert len(re.findall(r"^meas tran q\d+_0 ", text, re.M)) == 16
    assert 'echo "address_errors = $&address_errors"' in text
    assert 'echo "unset_cells = $&unset_cells"' in text
    # the read of row 5 is operation 22: Q5 must be high and every other Q low
    line = next(line for line in text.splitlines() if line.startswith("let address_errors") and "q22_0 " in line)
    assert "(q22_5 lt 0.6)" in line and "(q22_4 gt 0.6)" in line and "(q22_6 gt 0.6)" in line


def test_address_lines_follow_each_operation():
    text = address.deck_text()
    a0 = next(line for line in text.splitlines() if line.startswith("va0 "))
    # address 1 is the second operation, so A0 rises at its change time
    start = march.start_of(1, march.TIMINGS[march.CYCLE]) + march.TIMINGS[march.CYCLE].change
    assert f"{march.ns(start + march.EDGE_NS)} {{vdd}}" in a0


def test_committed_deck_is_the_generated_one():
    assert address.DECK.read_text() == address.deck_text()


def test_flat_names_for_an_extraction():
    flat = tiledecks.flat_nodes(address.deck_text())
    assert "xdut.xr0c0_q" in flat and "xdut.xr0c0.q" not in flat


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(address.AddressError):
        address.run(tmp_path / "none.spice", "tt", tmp_path / "run")
    assert address.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 2


def test_unknown_corner_fails(tmp_path):
    netlist = tmp_path / "tile.spice"
    netlist.write_text(".subckt sram6t_16x16 a\n.ends\n")
    with pytest.raises(spicerun.SpiceError, match="no corner"):
        address.run(netlist, "hot", tmp_path / "run")


def _control_run(tmp_path, lines, waveform="v1 a 0 pwl(0 0 1n 1.2)"):
    deck = "\n".join(["address timing fold", waveform, "r1 a 0 1k", ".tran 10p 2n", ".control", "run",
                      *lines, ".endc", ".end"]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def _value(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", log)
    assert len(found) == 1, log
    return float(found[0])


@pytest.mark.parametrize("name, first, second, worst", [
    ("precharge_ns", 0.3, 0.5, 0.5), ("precharge_ns", 0.5, 0.3, 0.5),
    ("split_min_mv", 120.0, 97.5, 97.5), ("split_min_mv", 97.5, 120.0, 97.5)])
def test_fold_keeps_the_worst_in_either_order(tmp_path, name, first, second, worst):
    start = "1e9" if address.TIMING[name] == "least" else "0"
    lines = ["let measured = 0", f"let {name} = {start}", f"let x1 = {first}", f"let x2 = {second}",
             *address._worst(name, "x1"), *address._worst(name, "x2"), f'echo "{name} = ${name}"'.replace("$", "$&"),
             'echo "measured = $&measured"']
    log = _control_run(tmp_path, lines)
    assert _value(log, name) == pytest.approx(worst)
    assert _value(log, "measured") == 2


def test_a_delay_is_measured_from_the_trigger_time(tmp_path):
    # a ramp of 1.2 V over 1 ns crosses 0.6 V at 0.5 ns, 0.4 ns after a trigger at 0.1 ns
    lines = ["let half = 0.6", *address._delay("d", 0.1, "v(a)", "half", "rise", 0.0), 'echo "d = $&d"']
    assert _value(_control_run(tmp_path, lines), "d") == pytest.approx(0.4, abs=0.01)


def test_a_missing_crossing_withholds_the_count(tmp_path):
    # the ramp never reaches 5 V, so the second measure finds nothing and is not counted
    lines = ["let measured = 0", "let precharge_ns = 0", "let half = 0.6", "let over = 5",
             *address._delay("d1", 0.1, "v(a)", "half", "rise", 0.0), *address._worst("precharge_ns", "d1"),
             *address._delay("d2", 0.1, "v(a)", "over", "rise", 0.0), *address._worst("precharge_ns", "d2"),
             'echo "measured = $&measured"']
    assert _value(_control_run(tmp_path, lines), "measured") == 1


def test_timing_figures_stand_only_when_every_measure_was_taken():
    lines = address.timing_measures(address.operations(), march.TIMINGS[march.CYCLE])
    counted = sum(line.startswith("let measured = measured +") for line in lines)
    guard = next(line for line in lines if line.startswith("if measured eq "))
    assert int(guard.split()[-1]) == counted
    inside = lines[lines.index(guard) + 1:lines.index("else")]
    assert [line.split('"')[1].split(" =")[0] for line in inside] == list(address.TIMING)
    # every write pulls one line of each column, every read folds each column's split
    assert sum("_pull" in line and line.startswith("meas tran") for line in lines) == 16 * 16
    assert sum("_split" in line and line.startswith("meas tran") for line in lines) == 16 * 16


def test_a_write_of_one_pulls_blb_and_of_zero_bl():
    lines = address.timing_measures(address.operations(), march.TIMINGS[march.CYCLE])
    # the write of address 3 is operation 4: column 3 takes a 1 and column 2 a 0
    assert any(line.startswith("meas tran o4_pull3 ") and "v(xdut.blb3)" in line for line in lines)
    assert any(line.startswith("meas tran o4_pull2 ") and "v(xdut.bl2)" in line for line in lines)


def test_each_read_times_the_q_that_rises_and_the_q_that_falls():
    lines = address.timing_measures(address.operations(), march.TIMINGS[march.CYCLE])
    # the read of address 5 is operation 22; Q5 rises and Q4, read before it, falls
    q5 = next(line for line in lines if line.startswith("meas tran o22_q5 "))
    q4 = next(line for line in lines if line.startswith("meas tran o22_q4 "))
    assert "v(q5)" in q5 and "rise=1" in q5 and "v(q4)" in q4 and "fall=1" in q4
    assert not any(line.startswith("meas tran o17_q") and "fall=1" in line for line in lines)


TIMING_FAILURES = """Error: measure  o17_pre  trig(TARG) : out of interval
Error: RHS "1e9 * o17_pre" invalid
Error: RHS "measured + (o17_pre gt -1e9)" invalid
Error: RHS "write_pull_ns + (o4_pull3 - write_pull_ns) * (o4_pull3 gt write_pull_ns)" invalid
timing withheld: 668 of 670 measures taken
"""


def test_a_run_whose_timing_measures_failed_still_gives_its_reads(tmp_path):
    log = "unset_cells = 0\naddress_errors = 8\n" + TIMING_FAILURES
    assert address.reads_of(log, tmp_path) == (0, 8)


def test_any_other_error_of_the_run_fails(tmp_path):
    log = "unset_cells = 0\naddress_errors = 0\n" + TIMING_FAILURES + "Error: measure  q17_3  when : out of interval\n"
    with pytest.raises(address.AddressError, match="q17_3"):
        address.reads_of(log, tmp_path)
    with pytest.raises(address.AddressError, match="Timestep too small"):
        address.reads_of("Error: doAnalyses: TRAN:  Timestep too small\naddress_errors = 0\nunset_cells = 0\n", tmp_path)


@pytest.mark.parametrize("log", ["unset_cells = 0\n", "address_errors = 0\n", "unset_cells = 0\naddress_errors = x\n"])
def test_a_log_without_its_reads_fails(tmp_path, log):
    with pytest.raises(address.AddressError):
        address.reads_of(log, tmp_path)
