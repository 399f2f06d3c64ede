import re

import pytest

from skysizer.benches import benchdecks, decks, decoder_decks
from skysizer.benches.decks import Array, Column, Deck, DeckError

GENERATED = {
    "row_decoder_function", "row_decoder_standby", "row_decoder_timing", "sram6t_precharge_restore",
    "sram6t_precharge_standby", "sram6t_sense_amp_hold", "sram6t_sense_amp_resolve", "sram6t_write_driver_write",
    "tile_standby", "tile_butterfly", "tile_butterfly_read", "tile_write",
}


def marked(path) -> bool:
    lines = path.read_text().splitlines()
    return len(lines) > 1 and lines[1] == f"* {decks.GENERATOR}"


@pytest.mark.parametrize("deck", benchdecks.decks(), ids=lambda deck: deck.name)
def test_committed_deck_is_the_generator_output(deck):
    committed = (decks.BENCHES / f"{deck.name}.sp").read_bytes()
    assert committed == deck.text().encode(), f"benches/{deck.name}.sp differs, run make decks"


def test_generated_decks_are_exactly_the_listed_ones():
    assert {deck.name for deck in benchdecks.decks()} == GENERATED
    assert {path.stem for path in decks.BENCHES.glob("*.sp") if marked(path)} == GENERATED


def test_title_first_and_the_generator_second():
    for deck in benchdecks.decks():
        lines = deck.text().splitlines()
        assert not lines[0].startswith(("*", ".")) and lines[0] == deck.title
        assert lines[1] == f"* {decks.GENERATOR}"
        assert lines[-1] == ".end"


def test_write_gives_the_same_files(tmp_path):
    written = benchdecks.write(tmp_path)
    # the March and address decks and the Verilog testbenches have generator lines of their own
    assert {path.stem for path in written} == GENERATED | {"march", "tile_address", "sram6t_16x16_march_tb",
                                                           "sram6t_16x16_address_tb"}
    for path in written:
        assert path.read_bytes() == (decks.BENCHES / path.name).read_bytes()


@pytest.mark.parametrize("name", ["row_decoder_timing", "row_decoder_function", "sram6t_sense_amp_resolve",
                                  "sram6t_sense_amp_hold"])
def test_every_cell_is_counted_when_unset(name):
    text = (decks.BENCHES / f"{name}.sp").read_text()
    instances = re.findall(r"(?m)^(xc[\d_]+) \S+ \S+ \S+ vdd_cell 0 sram6t_cell$", text)
    assert len(instances) in (16, 256)
    gaps = dict(re.findall(r"(?m)^\.meas tran (gap_[\d_]+_v) find par\('abs\(v\((xc[\d_]+)\.q\) - v\(\2\.qb\)\)'\) at=0$",
                           text))
    for label, instance in re.findall(r"(?m)^\.meas tran q_([\d_]+)_v find v\((xc[\d_]+)\.q\) at=0$", text):
        assert f".meas tran qb_{label}_v find v({instance}.qb) at=0" in text
        assert f".meas tran gap_{label}_v param='abs(q_{label}_v - qb_{label}_v)'" in text
        gaps[f"gap_{label}_v"] = instance
    assert sorted(gaps.values()) == sorted(instances)
    counted = re.search(r"(?m)^\.meas tran unset_cells param='(.*)'$", text).group(1)
    assert sorted(re.findall(r"\((gap_[\d_]+_v) < 0\.9 \* vdd_cell\)", counted)) == sorted(gaps)


def test_column_and_write_decks_count_every_cell():
    for name, cells in (("sram6t_precharge_restore", 32), ("sram6t_write_driver_write", 48)):
        text = (decks.BENCHES / f"{name}.sp").read_text()
        counted = re.search(r"(?m)^\.meas tran unset_cells find par\('(.*)'\) at=0$", text).group(1)
        instances = re.findall(r"(?m)^(x[abc]\d+) ", text)
        assert len(instances) == cells
        assert re.findall(r"\(abs\(v\((x[abc]\d+)\.q\)", counted) == instances


def test_checkerboard_and_the_flipped_cell():
    column = Column("xb", "blb", "blbb", flipped=(8,))
    assert [cell.bit for cell in column.cells()][6:11] == [1, 0, 0, 0, 1]
    assert [cell.bit for cell in Array(2, 2).cells()] == [0, 1, 1, 0]


@pytest.mark.parametrize("describe", [
    lambda: Column("xa", "bla", "blba", rows=0),
    lambda: Column("xa", "bla", "blba", selected=((16, "wl"),)),
    lambda: Column("xa", "bla", "blba", flipped=(-1,)),
    lambda: Array(rows=0),
    lambda: Array(columns=0),
    lambda: Deck("broken", "two\nlines", (".end",)),
    lambda: Deck("", "no name", (".end",)),
    lambda: Deck("open", "a deck without its end", (".tran 1p 1n",)).text(),
])
def test_garbled_description_is_refused(describe):
    with pytest.raises(DeckError):
        describe()


def test_decoder_rows_must_match_the_address(monkeypatch):
    monkeypatch.setattr(decoder_decks, "DECODER_ARRAY", Array(rows=8))
    with pytest.raises(DeckError):
        decoder_decks.row_decoder_function()
