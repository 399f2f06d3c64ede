import klayout.db as db
import pytest

from skysizer import rules
from skysizer.cells import bitcell, draw, floorplan, layout, library, periphery
from skysizer.cells.draw import Gate
from skysizer.sizing import spicerun


def drawn(geometry):
    target = db.Layout()
    target.dbu = 0.001
    cell = layout.to_cell(target, geometry)
    return target, cell


def region(target, cell, name):
    return db.Region(cell.begin_shapes_rec(target.layer(*layout.LAYERS[name])))


# stacks

def test_series_stack_rows_and_gates_keep_their_spaces():
    g = layout.Geometry("t", (0, 0, 3000, 4000))
    s = draw.stack(g, "n", 1000, 0, 400, ["VSS", Gate("A", 130), None, Gate("B", 150, "right"), "Y"])
    (_, a_low, a_high), (_, b_low, b_high) = s.gates
    assert a_low - (s.nodes[0][1] + rules.CONT // 2) == rules.CONT_GATE_SPACE
    # the pads overhang their gates by (300 - L) / 2 each, and poly space lies between
    assert b_low - a_high == rules.POLY_SPACE + 85 + 75
    assert s.nodes[-1][1] - rules.CONT // 2 - b_high == rules.CONT_GATE_SPACE
    assert s.top == s.nodes[-1][1] + rules.CONT // 2 + rules.CONT_ACTIV_ENCLOSURE


def test_pads_sit_clear_of_the_diffusion_and_its_metal():
    g = layout.Geometry("t", (0, 0, 3000, 4000))
    s = draw.stack(g, "n", 1000, 0, 300, ["VSS", Gate("A", 130, "left"), "Y", Gate("B", 130, "right"), "VSS"])
    target, cell = drawn(g)
    poly, activ, metal1 = (region(target, cell, name) for name in ("GatPoly", "Activ", "Metal1"))
    pads = poly - poly.interacting(activ)
    assert pads.is_empty()
    assert not poly.merged().space_check(rules.POLY_SPACE).count()
    assert not metal1.merged().space_check(rules.M1_SPACE).count()
    assert {net for net, _, _ in s.pads} == {"A", "B"}
    assert s.pads[0][1] < s.left and s.pads[1][1] > s.right


@pytest.mark.parametrize("terminals", [
    ["VSS", Gate("A", 130)],
    [None, Gate("A", 130), "Y"],
    ["VSS", "Y", Gate("A", 130)],
    ["VSS", Gate("A", 130), None],
])
def test_a_stack_that_does_not_alternate_or_ends_open_is_refused(terminals):
    with pytest.raises(ValueError):
        draw.stack(layout.Geometry("t", (0, 0, 1, 1)), "n", 0, 0, 300, terminals)


@pytest.mark.parametrize("width", [295, 302])
def test_narrow_or_off_grid_stacks_are_refused(width):
    with pytest.raises(ValueError):
        draw.stack(layout.Geometry("t", (0, 0, 1, 1)), "n", 0, 0, width, ["VSS", Gate("A", 130), "Y"])


def test_short_gate_and_unknown_pad_are_refused():
    with pytest.raises(ValueError):
        Gate("A", 125)
    with pytest.raises(ValueError):
        Gate("A", 130, "up")


@pytest.mark.parametrize("width,count", [(300, 1), (639, 1), (640, 2), (980, 3)])
def test_contact_count_fills_the_width_at_contact_pitch(width, count):
    assert draw.contact_count(width) == count


def test_p_implant_keeps_psd_i_around_every_gate():
    g = layout.Geometry("t", (0, 0, 3000, 4000))
    s = draw.stack(g, "p", 1000, 500, 400, ["VDD", Gate("A", 130), "Y"])
    x0, y0, x1, y1 = draw.p_implant(g, [s])
    _, low, high = s.gates[0]
    assert s.left - x0 >= rules.PSD_PGATE_ENCLOSURE and x1 - s.right >= rules.PSD_PGATE_ENCLOSURE
    assert low - y0 >= rules.PSD_PGATE_ENCLOSURE and y1 - high >= rules.PSD_PGATE_ENCLOSURE


def test_wire_runs_along_one_axis_only():
    g = layout.Geometry("t", (0, 0, 1, 1))
    draw.wire(g, "Metal2", 0, 100, 1000, 100, 200, "A")
    assert g.shapes[-1].box == (-100, 0, 1100, 200)
    with pytest.raises(ValueError):
        draw.wire(g, "Metal2", 0, 0, 100, 100, 200, "A")


# frames

def test_column_frame_follows_the_bitcell():
    column, row = floorplan.frames()
    cell = layout.bitcell_geometry(layout.sizes_of(bitcell.bitcell()))
    assert (column.left, column.right) == (cell.boundary[0], cell.boundary[2])
    assert column.width == 2680 and row.pitch == 2375
    assert column.bl == (0, 160) and column.blb == (2170, 2330)
    # NW.b1 from the array well, which ends 1.405 um from the edge
    assert column.nwell_from_edge >= floorplan.NWELL_SPACE_OTHER_NET - 1405


def test_word_lines_alternate_with_the_mirrored_rows():
    _, row = floorplan.frames()
    assert [row.wl_center(r) for r in range(4)] == [240, 4510, 4990, 9260]
    assert row.vdd_cell_center(0) == row.vdd_cell_center(1) == 2375
    assert row.vss_center(1) == 2 * 2375 - 650


# figures and sizes

@pytest.mark.parametrize("value,limit,sense,met", [
    (0.50, 0.5, "max", True), (0.501, 0.5, "max", False),
    (25.0, 25.0, "min", True), (24.9, 25.0, "min", False),
])
def test_a_figure_just_past_its_limit_is_not_met(value, limit, sense, met):
    assert periphery.Figure("c", "f", "tt", value, "ns", limit, sense).met is met


@pytest.mark.parametrize("arguments", [
    dict(value=float("nan")), dict(limit=1.0), dict(sense="max"), dict(limit=1.0, sense="least"),
])
def test_a_garbled_figure_is_refused(arguments):
    base = dict(cell="c", name="f", corner="tt", value=1.0, unit="ns")
    with pytest.raises(periphery.PeripheryError):
        periphery.Figure(**(base | arguments))


def test_sizes_file_must_be_there_and_sane(tmp_path):
    path = tmp_path / "periphery.toml"
    with pytest.raises(periphery.PeripheryError):
        periphery.read_sizes("precharge", path)
    path.write_text("[precharge]\npull_up_w = 0.6\n")
    assert periphery.read_sizes("precharge", path) == {"pull_up_w": 0.6}
    with pytest.raises(periphery.PeripheryError):
        periphery.read_sizes("sense_amp", path)
    for garbled in ("[precharge]\npull_up_w = -0.6\n", "[precharge]\npull_up_w = 'wide'\n", "[precharge\n"):
        path.write_text(garbled)
        with pytest.raises(periphery.PeripheryError):
            periphery.read_sizes("precharge", path)


def test_unknown_cell_is_refused():
    with pytest.raises(periphery.PeripheryError):
        library.module("nokit_decoder")


def test_report_names_command_commit_and_misses():
    figures = [periphery.Figure("sram6t_precharge", "precharge_ns", "ss_m40", 0.61, "ns", 0.5, "max"),
               periphery.Figure("sram6t_precharge", "standby_na", "tt", 0.2, "nA")]
    text = library.report(figures, ["One note."], "make periphery", "abc1234")
    assert "`make periphery` at commit abc1234" in text
    assert "| sram6t_precharge | precharge_ns | ss_m40 | 0.61 | ns | max 0.5 | no |" in text
    assert "| sram6t_precharge | standby_na | tt | 0.2 | nA |  |  |" in text


# bench runner

DECK = """runner check
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/first.spice
vsupply vdd 0 {vdd}
r1 vdd 0 1k
.control
op
echo "current_a = $&@vsupply[i]"
.endc
.end
"""


def test_run_deck_refuses_a_netlist_the_deck_does_not_name(tmp_path):
    netlist = tmp_path / "first.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spicerun.SpiceError, match="does not include"):
        spicerun.run_deck(DECK, tmp_path / "a", {"first": netlist, "second": netlist})
    with pytest.raises(spicerun.SpiceError, match="no netlist"):
        spicerun.run_deck(DECK, tmp_path / "b", {})
    with pytest.raises(spicerun.SpiceError, match="mos_tt"):
        spicerun.run_deck(DECK.replace("mos_tt", "mos_ss"), tmp_path / "c", {"first": netlist})
    with pytest.raises(spicerun.SpiceError, match=".end"):
        spicerun.run_deck(DECK.replace(".end\n", ""), tmp_path / "d", {"first": netlist})


def test_run_deck_runs_at_the_corner_and_temperature(tmp_path):
    netlist = tmp_path / "first.spice"
    netlist.write_text("* empty\n")
    log = spicerun.run_deck(DECK, tmp_path / "run", {"first": netlist}, "ss", -40.0)
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -40" in deck
    assert f".include {netlist.resolve()}" in deck
    # 1.2 V across 1 kohm, drawn out of the source's positive node
    assert spicerun.figure(log, "current_a") == pytest.approx(-1.2e-3, rel=1e-6)


def _square(value):
    return value * value


@pytest.mark.parametrize("workers", [1, 3])
def test_run_all_keeps_the_order_of_the_work(workers):
    assert spicerun.run_all(_square, [3, 1, 2], workers) == [9, 1, 4]
