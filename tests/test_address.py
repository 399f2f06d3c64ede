import re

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
