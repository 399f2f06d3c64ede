import klayout.db as db
import pytest

from benchrun import shapes
from skysizer.cells import column, floorplan, layout, periphery, precharge
from skysizer.sizing import spicerun, tables
from skysizer.sizing.cell_sizes import read_sizes as bitcell_sizes

SIZES = periphery.read_sizes("precharge")
COLUMN, _ = floorplan.frames()


def test_sized_pullup_meets_the_target_at_the_sizing_corner():
    assert precharge.restore_ns(SIZES["pullup_w"], SIZES["load_ff"]) <= periphery.PRECHARGE_RESTORE_NS


def test_narrowest_width_just_meets_a_tighter_target():
    target = precharge.restore_ns(0.5, SIZES["load_ff"])
    width = column.narrowest(lambda w: precharge.restore_ns(w, SIZES["load_ff"]) <= target)
    assert width == pytest.approx(0.5)
    assert precharge.restore_ns(width - column.WIDTH_STEP_UM, SIZES["load_ff"]) > target


def test_an_unreachable_target_is_refused():
    with pytest.raises(periphery.PeripheryError):
        column.narrowest(lambda w: precharge.restore_ns(w, SIZES["load_ff"]) <= 0.01)


def test_width_past_the_table_scales_the_widest_entry():
    narrow = column.current("pmos", "tt", 0.3, 0.0, 0.0, 1.2, 1.2)
    wide = column.current("pmos", "tt", 0.9, 0.0, 0.0, 1.2, 1.2)
    assert wide == pytest.approx(3 * narrow)


def test_missing_size_fails():
    garbled = {key: value for key, value in SIZES.items() if key != "pullup_w"}
    with pytest.raises(periphery.PeripheryError):
        precharge.cell(garbled)
    with pytest.raises(periphery.PeripheryError):
        precharge.geometry(garbled)


def test_layout_refuses_an_equaliser_of_another_width():
    with pytest.raises(periphery.PeripheryError):
        precharge.geometry(SIZES | {"equaliser_w": SIZES["pullup_w"] + 0.1})


def test_schematic_has_three_pmos_on_pre_n():
    cell = precharge.cell(SIZES)
    assert [(d.drain, d.source) for d in cell.devices] == [("BL", "VDD"), ("BL", "BLB"), ("BLB", "VDD")]
    assert {d.gate for d in cell.devices} == {"PRE_N"}
    assert "m=" not in cell.subckt()


def test_bit_lines_run_through_on_the_bitcell_tracks():
    geometry = precharge.geometry(SIZES)
    top = geometry.boundary[3]
    for net, track in (("BL", COLUMN.bl), ("BLB", COLUMN.blb)):
        assert (track[0], 0, track[1], top) in shapes(geometry, "Metal1", net)


def test_edge_band_holds_only_the_bit_lines():
    geometry = precharge.geometry(SIZES)
    inside = [s for s in geometry.shapes if s.box[1] < COLUMN.edge_band and s.layer != "prBoundary"]
    assert {(s.layer, s.net) for s in inside} == {("Metal1", "BL"), ("Metal1", "BLB")}


def test_well_keeps_clear_of_the_array_and_reaches_the_top_edge():
    geometry = precharge.geometry(SIZES)
    (well,) = shapes(geometry, "NWell", "VDD")
    assert well[1] >= COLUMN.nwell_from_edge
    assert well[3] == geometry.boundary[3]
    assert (well[0], well[2]) == (COLUMN.left, COLUMN.right)


def test_every_port_is_labelled_on_its_metal():
    geometry = precharge.geometry(SIZES)
    labelled = {(layer, text) for layer, text, _, _ in geometry.labels}
    assert labelled == {(port.layer, port.name) for port in precharge.PORTS}
    target = db.Layout()
    target.dbu = 0.001
    layout.to_cell(target, geometry)


def test_rails_span_the_cell():
    geometry = precharge.geometry(SIZES)
    for net in ("PRE_N", "VDD"):
        assert any(box[0] == COLUMN.left and box[2] == COLUMN.right for box in shapes(geometry, "Metal2", net))


@pytest.fixture(scope="module")
def restore_log(tmp_path_factory):
    netlists = periphery.extract(list(column.CELLS))
    process, temp = spicerun.process_of(column.SIZING_CORNER)
    return spicerun.run_deck(precharge.RESTORE_DECK, tmp_path_factory.mktemp("restore"), netlists, process, temp)


def test_table_integral_agrees_with_the_extracted_column(restore_log):
    simulated = spicerun.figure(restore_log, "precharge_both_low_ns")
    assert precharge.restore_ns(SIZES["pullup_w"], SIZES["load_ff"]) == pytest.approx(simulated, rel=0.1)


def test_rc_estimate_reads_high_within_bounds(restore_log):
    # the pull-up is saturated over most of the swing, so R C ln 20 reads about a third high
    simulated = spicerun.figure(restore_log, "precharge_both_low_ns")
    ratio = precharge.average_rc_restore_ns(SIZES["pullup_w"], SIZES["load_ff"], column.SIZING_CORNER) / simulated
    assert 1.1 < ratio < 1.6


def test_equaliser_shortens_the_restore_after_a_write(restore_log):
    assert spicerun.figure(restore_log, "precharge_ns") < spicerun.figure(restore_log, "precharge_both_low_ns")
    assert spicerun.figure(restore_log, "unset_cells") == 0


def _standby_by_hand() -> float:
    """Table leakage at tt from the precharge's VDD with PRE_N, WE and D low, in nA.

    The lines sit at VDD. Each of the 16 cells leaks through the off access device on its low side
    and into its word line from the high side; the write driver's stack on BL has its data device on,
    so its WE device takes the full line voltage, and the stack on BLB has both devices off; and the
    three pull-ups draw gate current.
    """
    vdd = column.VDD
    table = tables.tables()
    cell = bitcell_sizes()
    access = table["nmos"].sized("tt", cell.pg_w, cell.pg_l)
    stack = table["nmos"].sized("tt", periphery.read_sizes("write_driver")["driver_w"], column.LENGTH_UM)
    pull_up = table["pmos"].sized("tt", SIZES["pullup_w"], SIZES["length"])
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        if stack.current(0, vdd, middle, 0) > stack.current(0, middle, 0, 0):
            low = middle
        else:
            high = middle
    cells = 16 * (access.current(0, vdd, 0, 0) + abs(access.gate_into(0, vdd, vdd, 0)))
    stacks = stack.current(0, vdd, 0, 0) + stack.current(0, middle, 0, 0)
    gates = 3 * abs(pull_up.gate_into(0, vdd, vdd, vdd))
    return float(cells + stacks + gates) * 1e9


def test_standby_against_table_leakage(tmp_path):
    simulated = column.standby(tmp_path)["precharge_na"]
    assert 0.7 <= simulated / _standby_by_hand() <= 1.4
