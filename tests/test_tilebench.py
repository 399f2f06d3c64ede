import pytest

from skysizer.benches import tilebench


def test_inner_nodes_take_the_flat_names():
    text = "rforce s xdut.xr7c7.q 1e-3\nlet a = v(xdut.xsa3.qn)\nvbl xdut.bl7 0 1.2\nv(q3)"
    assert tilebench.flat_names(text) == "rforce s xdut.xr7c7_q 1e-3\nlet a = v(xdut.xsa3_qn)\nvbl xdut.bl7 0 1.2\nv(q3)"


def test_body_drops_title_models_netlist_and_vdd():
    deck = ("title line\n.param vdd=1.2\n.lib cornerMOSlv.lib mos_tt\n.include ../build/spice/sram6t_16x16.spice\n"
            ".options klu\nvsupply vdd 0 {vdd}\n.end\n")
    assert tilebench.body(deck) == ".options klu\nvsupply vdd 0 {vdd}\n.end\n"


@pytest.fixture
def parts(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.param vdd=1.2\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt sram6t_16x16 A0 VSS\nX1 xr7c7_q a b c sg13_lv_nmos\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt sram6t_cell BL BLB WL VDD_CELL VSS\n.ends\n.subckt sram6t_16x16 A0 VSS\n.ends\n")
    return header, flat, nested


def test_compose_maps_names_on_a_flat_netlist_only(parts):
    header, flat, nested = parts
    deck = "title\n.include ../build/spice/sram6t_16x16.spice\nrforce s xdut.xr7c7.q 1e-3\n"
    on_flat = tilebench.compose(deck, header, flat)
    assert "xdut.xr7c7_q" in on_flat and f'.include "{flat}"' in on_flat and ".lib models mos_tt" in on_flat
    assert "../build/" not in on_flat
    assert "xdut.xr7c7.q" in tilebench.compose(deck, header, nested)


def test_compose_refuses_a_netlist_without_the_tile(parts, tmp_path):
    header, _, _ = parts
    other = tmp_path / "other.spice"
    other.write_text(".subckt sram6t_cell BL BLB WL VDD_CELL VSS\n.ends\n")
    with pytest.raises(tilebench.BenchError):
        tilebench.compose("title\n", header, other)


def test_a_sample_runs_the_read_deck_and_a_corner_both():
    assert tilebench.is_sample("3") and not tilebench.is_sample("") and not tilebench.is_sample("  ")
    assert tilebench.DECKS[True].name == "tile_butterfly_read.sp"
    assert tilebench.DECKS[False].name == "tile_butterfly.sp"
    assert all(path.is_file() for path in tilebench.DECKS.values())


def test_counts_must_be_printed_and_numbers():
    assert tilebench.counts("unset_cells = 0\nflipped_cells = 2\n") == {"unset_cells": 0.0, "flipped_cells": 2.0}
    with pytest.raises(tilebench.BenchError):
        tilebench.counts("unset_cells = 0\n")
    with pytest.raises(ValueError):
        tilebench.counts("unset_cells = none\nflipped_cells = 0\n")


def test_errors_in_the_log_are_found():
    assert tilebench.ERROR.search("Error: unknown subckt")
    assert tilebench.ERROR.search("Warning from checkvalid: vector bad is not available")
    assert not tilebench.ERROR.search("Note: Dynamic gmin stepping completed")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tilebench.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_vdd_cell_follows_vdd_unless_the_header_sets_it(parts, tmp_path):
    header, flat, _ = parts
    deck = "title\n.param vdd=1.2\n.param vdd_cell={vdd}\nvcell vdd_cell 0 {vdd_cell}\n.end\n"
    plain = tilebench.compose(deck, header, flat)
    assert plain.count(".param vdd_cell=") == 1 and ".param vdd_cell={vdd}" in plain
    split = tmp_path / "split.spice"
    split.write_text(".lib models mos_ff\n.param vdd=1.2\n.param vdd_cell=1.08\n")
    composed = tilebench.compose(deck, split, flat)
    assert composed.count(".param vdd_cell=") == 1 and ".param vdd_cell=1.08" in composed
