import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from skysizer.cells import layout, periphery, sense_amp, sense_amp_layout, sense_amp_sizing
from skysizer.cells.floorplan import frames
from skysizer.cells.sense_amp import SizingError
from skysizer.sizing import spicerun, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sense_amp"
SIZES = sense_amp_sizing.size()
TT = tables.Corner("tt", "tt", 27.0)
SS_HOT = tables.Corner("ss_125", "ss", 125.0)
SPLIT_MV = 85.0


# sizing

def test_sizing_is_deterministic_and_on_the_grid():
    assert sense_amp_sizing.size() == SIZES
    assert all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in SIZES.values())
    assert set(SIZES) == set(sense_amp.KEYS)


def test_pair_meets_the_offset_target_and_one_step_narrower_misses_it():
    w, l = SIZES["pair_w"], SIZES["pair_l"]
    assert sense_amp_sizing.pair_sigma_mv(w, l) <= sense_amp_sizing.OFFSET_SIGMA_MV
    assert sense_amp_sizing.pair_sigma_mv(round(w - 0.005, 3), l) > sense_amp_sizing.OFFSET_SIGMA_MV


def test_offset_target_just_inside_and_just_past():
    sigma = sense_amp_sizing.pair_sigma_mv(SIZES["pair_w"], SIZES["pair_l"])
    assert sense_amp_sizing.pair_size(sigma + 0.01) == (SIZES["pair_w"], SIZES["pair_l"])
    wider = sense_amp_sizing.pair_size(sigma - 0.01)
    assert wider[0] * wider[1] > SIZES["pair_w"] * SIZES["pair_l"]


def test_pair_takes_the_shortest_length_that_stays_inside_the_tables():
    # 18 mV needs 0.102 um2: 0.785 um at 0.13 um is past the table's 0.6 um, 0.57 um at 0.18 um is not
    assert SIZES["pair_l"] == 0.18
    assert sense_amp_sizing.pair_size(30.0)[1] == 0.13


def test_a_pair_longer_than_the_tables_is_refused_by_the_table_rules():
    with pytest.raises(tables.TableError):
        sense_amp_sizing.tail_node(0.4, 0.25, 0.4, 0.13)


def test_an_offset_target_beyond_the_tables_is_refused():
    with pytest.raises(SizingError):
        sense_amp_sizing.pair_size(5.0)


def test_tail_length_just_inside_and_just_past_the_tail_node_limit():
    w, l = SIZES["pair_w"], SIZES["pair_l"]
    short = sense_amp_sizing.tail_node(w, l, w, 0.13)
    long = sense_amp_sizing.tail_node(w, l, w, 0.18)
    assert short < long
    assert sense_amp_sizing.tail_size(w, l, short + 0.001) == (w, 0.13)
    assert sense_amp_sizing.tail_size(w, l, long + 0.001) == (w, 0.18)
    with pytest.raises(SizingError):
        sense_amp_sizing.tail_size(w, l, short - 0.001)


def test_tail_node_agrees_with_a_hand_balance():
    # at the solved node the two pair devices carry what the two tail halves do
    t = tables.tables()["nmos"]
    w, l, tl = SIZES["pair_w"], SIZES["pair_l"], SIZES["tail_l"]
    node = sense_amp_sizing.tail_node(w, l, w, tl)
    pair = t.sized("tt", w, l).channel(1.2 - node, 1.2 - node, node)
    tail = t.sized("tt", w, tl).channel(1.2, node)
    assert pair == pytest.approx(tail, rel=0.02)


def test_pmos_share_just_inside_and_just_past():
    w, l = SIZES["pair_w"], SIZES["pair_l"]
    share = sense_amp_sizing.pmos_share(w, l, SIZES["pmos_w"], SIZES["pmos_l"])
    assert share <= sense_amp_sizing.PMOS_SHARE_MAX
    assert sense_amp_sizing.pmos_share(w, l, SIZES["pmos_w"] + 0.01, SIZES["pmos_l"]) > sense_amp_sizing.PMOS_SHARE_MAX
    assert sense_amp_sizing.size(share_limit=share + 0.001) == SIZES
    assert sense_amp_sizing.size(share_limit=share - 0.001)["pmos_w"] == pytest.approx(SIZES["pmos_w"] - 0.01)
    narrowest = sense_amp_sizing.pmos_share(w, l, sense_amp.STACK_WIDTH_UM, SIZES["pmos_l"])
    with pytest.raises(SizingError):
        sense_amp_sizing.size(share_limit=narrowest - 0.001)


def test_pmos_share_past_the_table_scales_with_width():
    w, l, pl = SIZES["pair_w"], SIZES["pair_l"], SIZES["pmos_l"]
    widest = tables.WIDTHS_UM["pmos"][-1]
    assert sense_amp_sizing.pmos_share(w, l, 2 * widest, pl) == pytest.approx(
        2 * sense_amp_sizing.pmos_share(w, l, widest, pl), rel=1e-9)


def test_latch_pmos_is_the_widest_that_its_column_holds():
    from skysizer.sizing.cell_sizes import read_sizes
    narrow = read_sizes(Path(__file__).parent / "cases" / "variants" / "narrow.toml")
    sized = sense_amp_sizing.size(bitcell=narrow)
    across = sense_amp_layout.Across.of(frames(narrow)[0])
    sense_amp_layout.latch_x(round(sized["pmos_w"] * 1000), across)
    with pytest.raises(ValueError, match="within M1.b of the S wire"):
        sense_amp_layout.latch_x(round(sized["pmos_w"] * 1000) + 10, across)
    # the committed column is held by the share, not the layout
    assert sense_amp_sizing.pmos_share(SIZES["pair_w"], SIZES["pair_l"], SIZES["pmos_w"] + 0.01,
                                       SIZES["pmos_l"]) > sense_amp_sizing.PMOS_SHARE_MAX
    assert sized["pmos_w"] < SIZES["pmos_w"]


def test_latch_node_precharge_shares_its_buffer_diffusion():
    assert SIZES["precharge_w"] == SIZES["logic_w"]
    with pytest.raises(ValueError, match="shares its buffer"):
        sense_amp_layout.geometry(SIZES | {"precharge_w": sense_amp.STACK_WIDTH_UM})


def test_keeper_ratio_just_inside_and_just_past():
    s = SIZES
    ratio = min(sense_amp_sizing.keeper_ratio(s["logic_w"], s["logic_l"], s["keeper_w"], s["keeper_l"], corner.name)
                for corner in tables.specification_corners())
    assert sense_amp_sizing.size(keeper_limit=ratio - 0.001) == SIZES
    with pytest.raises(SizingError):
        sense_amp_sizing.size(keeper_limit=ratio + 0.001)


def test_series_current_agrees_with_a_hand_balance():
    # the middle node of the stack carries the same current through both devices
    device = tables.tables()["nmos"].sized("tt", SIZES["logic_w"], SIZES["logic_l"])
    current = sense_amp_sizing.series_current(device, 0.6)
    middle = np.linspace(0, 0.6, 6001)
    lower = device.channel(1.2, middle)
    node = middle[np.argmax(lower >= current)]
    assert device.channel(1.2 - node, 0.6 - node, node) == pytest.approx(current, rel=0.02)
    # two in series carry between a third and two thirds of one device at the same VDS
    assert 0.33 < current / float(device.channel(1.2, 0.6)) < 0.67


def test_set_fingers_just_inside_and_just_past():
    s = SIZES
    args = (s["logic_w"], s["logic_l"], s["keeper_w"], s["keeper_l"])
    assert sense_amp_sizing.set_fingers(*args) == s["set_fingers"] == 2
    # the ratio at which one finger just suffices
    low, high = 0.1, sense_amp_sizing.SET_DRIVE_RATIO
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if sense_amp_sizing.set_fingers(*args, ratio=middle) == 1 else (low, middle)
    assert sense_amp_sizing.set_fingers(*args, ratio=low) == 1
    assert sense_amp_sizing.set_fingers(*args, ratio=high + 1e-6) == 2


def test_untimed_devices_take_the_narrowest_stack():
    assert SIZES["restore_w"] == sense_amp.STACK_WIDTH_UM
    assert SIZES["keeper_w"] == sense_amp.STACK_WIDTH_UM
    assert SIZES["keeper_l"] == max(tables.LENGTHS_UM)


def test_a_fractional_finger_count_is_refused():
    with pytest.raises(SizingError):
        sense_amp.cell(SIZES | {"set_fingers": 1.5})


def test_a_finger_count_the_layout_cannot_draw_is_refused():
    with pytest.raises(ValueError):
        sense_amp_layout.geometry(SIZES | {"set_fingers": 3})


def test_logic_width_is_the_widest_the_columns_hold():
    width = round(SIZES["logic_w"] * 1000)
    sense_amp_layout.logic_x(width)
    with pytest.raises(ValueError):
        sense_amp_layout.logic_x(width + 5)


@pytest.mark.parametrize("key", sense_amp.KEYS)
def test_a_missing_size_is_refused(key):
    sizes = {k: v for k, v in SIZES.items() if k != key}
    with pytest.raises(SizingError):
        sense_amp.cell(sizes)
    with pytest.raises(SizingError):
        sense_amp_layout.geometry(sizes)


@pytest.mark.parametrize("value", ["0.3", -0.3, 0.0, math.nan, None])
def test_a_garbled_size_is_refused(value):
    with pytest.raises(SizingError):
        sense_amp.cell(SIZES | {"logic_w": value})


def test_an_unknown_size_and_a_tail_off_the_pair_width_are_refused():
    with pytest.raises(SizingError):
        sense_amp.cell(SIZES | {"pair_m": 2})
    with pytest.raises(SizingError):
        sense_amp.cell(SIZES | {"tail_w": 0.6})


def test_written_sizes_are_the_tools():
    assert periphery.read_sizes("sense_amp") == SIZES


# schematic

def test_schematic_has_one_line_per_device_and_no_multiplier():
    cell = sense_amp.cell(SIZES)
    text = cell.subckt()
    assert "m=" not in text
    assert len(cell.devices) == 28
    assert cell.port_names() == ["BL", "BLB", "PRE_N", "SAE", "Q", "VDD", "VSS"]
    layers = {port.name: port.layer for port in cell.ports}
    assert layers == {"BL": "Metal1", "BLB": "Metal1", "PRE_N": "Metal2", "SAE": "Metal2", "Q": "Metal3",
                      "VDD": "Metal2", "VSS": "Metal2"}


def test_isolation_devices_face_their_own_bit_line():
    devices = {d.name: d for d in sense_amp.cell(SIZES).devices}
    assert (devices["MIL"].source, devices["MIL"].drain) == ("BL", "S")
    assert (devices["MIR"].source, devices["MIR"].drain) == ("BLB", "SB")
    # a low SB sets Q: the set gate takes SBN, and Q's gate takes SETN
    assert devices["MSNA"].gate == "SBN" and devices["MQNA"].gate == "SETN"


def test_latch_nodes_are_pulled_to_vdd_while_pre_n_is_low():
    devices = {d.name: d for d in sense_amp.cell(SIZES).devices}
    assert (devices["MCL"].drain, devices["MCL"].gate, devices["MCL"].source) == ("S", "PRE_N", "VDD")
    assert (devices["MCR"].drain, devices["MCR"].gate, devices["MCR"].source) == ("SB", "PRE_N", "VDD")
    assert devices["MCL"].model == devices["MCR"].model == sense_amp.PMOS
    assert devices["MCL"].w_um == devices["MCR"].w_um == SIZES["precharge_w"]


def test_output_stage_sets_through_setn_and_resets_through_sn():
    devices = {d.name: d for d in sense_amp.cell(SIZES).devices}
    # the reset edge: SN over SAE straight onto Q
    assert (devices["MRNA"].drain, devices["MRNA"].gate, devices["MRNA"].source) == ("Q", "SN", "XR")
    assert (devices["MRNB"].drain, devices["MRNB"].gate, devices["MRNB"].source) == ("XR", "SAE", "VSS")
    # the set edge: every finger of the set PMOS takes SETN
    fingers = [d for name, d in devices.items() if name.startswith("MQPA")]
    assert len(fingers) == SIZES["set_fingers"]
    assert all((d.drain, d.gate, d.source) == ("Q", "SETN", "VDD") for d in fingers)
    # the keeper's pull-up is a weak pair on QN, and its pull-down lets go when SETN falls
    keeper = [devices["MQPB"], devices["MQPC"]]
    assert all(d.gate == "QN" and d.w_um == SIZES["keeper_w"] and d.l_um == SIZES["keeper_l"] for d in keeper)
    assert devices["MQNA"].source == devices["MQNB"].drain and devices["MQNB"].gate == "QN"
    assert (devices["MKN"].gate, devices["MKN"].drain) == ("Q", "QN")


# layout

@pytest.fixture(scope="module")
def drawn():
    geometry = sense_amp_layout.geometry(SIZES)
    target = db.Layout()
    target.dbu = 0.001
    cell = layout.to_cell(target, geometry)
    return geometry, cell, target


def region(drawn, name):
    _, cell, target = drawn
    return db.Region(cell.begin_shapes_rec(target.layer(*layout.LAYERS[name])))


def test_boundary_is_the_bitcell_column(drawn):
    geometry, _, _ = drawn
    column, _ = frames()
    assert geometry.boundary[0] == column.left and geometry.boundary[2] == column.right
    assert geometry.boundary[1] == 0
    assert not region(drawn, "prBoundary").is_empty()


def test_only_the_bit_lines_enter_the_edge_band(drawn):
    geometry, _, _ = drawn
    column, _ = frames()
    inside = [s for s in geometry.shapes if s.box[1] < column.edge_band and s.layer != "prBoundary"]
    assert inside
    for shape in inside:
        assert shape.layer == "Metal1" and shape.net in ("BL", "BLB"), shape


def test_bit_lines_reach_the_edge_on_the_bitcell_tracks(drawn):
    geometry, _, _ = drawn
    column, _ = frames()
    for net, track in (("BL", column.bl), ("BLB", column.blb)):
        boxes = [s.box for s in geometry.shapes if s.layer == "Metal1" and s.net == net and s.box[1] == 0]
        assert boxes == [(track[0], 0, track[1], boxes[0][3])]


def test_wells_keep_their_distance_from_the_array(drawn):
    column, _ = frames()
    assert region(drawn, "NWell").bbox().bottom >= column.nwell_from_edge


def test_rails_span_the_cell_and_q_leaves_at_the_far_edge(drawn):
    geometry, _, _ = drawn
    left, _, right, top = geometry.boundary
    for net in ("SAE", "VDD", "VSS"):
        rails = [s.box for s in geometry.shapes if s.layer == "Metal2" and s.net == net and s.box[0] == left and s.box[2] == right]
        assert rails, net
    q = [s.box for s in geometry.shapes if s.layer == "Metal3" and s.net == "Q"]
    assert max(box[3] for box in q) == top


def test_every_port_is_labelled_on_its_layer(drawn):
    geometry, _, _ = drawn
    labelled = {(layer, text) for layer, text, _, _ in geometry.labels}
    assert labelled == {(port.layer, port.name) for port in sense_amp.cell(SIZES).ports}


def test_every_schematic_device_is_drawn(drawn):
    gates = region(drawn, "GatPoly") & region(drawn, "Activ")
    assert len(list(gates.merged().each())) == len(sense_amp.cell(SIZES).devices)


def test_shapes_are_on_the_grid(drawn):
    geometry, _, _ = drawn
    assert all(value % 5 == 0 for shape in geometry.shapes for value in shape.box)


def test_s_and_sb_devices_are_mirror_images(drawn):
    geometry, _, _ = drawn
    swap = {"S": "SB", "SB": "S", "BL": "BLB", "BLB": "BL"}
    for layer in ("Activ", "GatPoly"):
        shapes = {(s.net, s.box) for s in geometry.shapes if s.layer == layer and s.net in swap}
        mirrored = {(swap[net], (sense_amp_layout._mirror(x1), y0, sense_amp_layout._mirror(x0), y1)) for net, (x0, y0, x1, y1) in shapes}
        assert shapes == mirrored, layer


def test_ties_of_both_kinds_are_drawn(drawn):
    activ, psd, nwell = region(drawn, "Activ"), region(drawn, "pSD"), region(drawn, "NWell")
    contacts = region(drawn, "Cont")
    assert not contacts.interacting((activ & psd) - nwell).is_empty()
    assert not contacts.interacting((activ & nwell) - psd).is_empty()


# benches

@pytest.fixture(scope="module")
def netlists():
    paths = periphery.extract([sense_amp.NAME, "sram6t_cell"])
    return {sense_amp.NAME: paths[sense_amp.NAME], "sram6t_cell": paths["sram6t_cell"]}


def control(deck: str, body: str) -> str:
    return re.sub(r"(?s)\.control.*?\.endc", f".control\n{body}\n.endc", deck)


def test_the_mismatch_draw_holds_between_bisection_steps(netlists, tmp_path):
    # the same split before and after another step, with alter in between as the bisection does
    body = "\n".join([
        "alter vbl dc = 1.2",
        "alter vblb dc = 1.2",
        "tran 5p 1.2n",
        "meas tran first_s find v(xdut.s) at=1.15n",
        "meas tran first_sb find v(xdut.sb) at=1.15n",
        "let first_uv = (first_s - first_sb) * 1e6",
        'echo "first_uv = $&first_uv"',
        "alter vbl dc = 1.25",
        "tran 5p 1.2n",
        "alter vbl dc = 1.2",
        "tran 5p 1.2n",
        "meas tran second_s find v(xdut.s) at=1.15n",
        "meas tran second_sb find v(xdut.sb) at=1.15n",
        "let second_uv = (second_s - second_sb) * 1e6",
        'echo "second_uv = $&second_uv"',
    ])
    deck = control(sense_amp_sizing.OFFSET_DECK.read_text(), body)
    one = spicerun.run_deck(deck, tmp_path / "one", {sense_amp.NAME: netlists[sense_amp.NAME]}, "tt", 27, seed=1)
    two = spicerun.run_deck(deck, tmp_path / "two", {sense_amp.NAME: netlists[sense_amp.NAME]}, "tt", 27, seed=2)
    assert spicerun.figure(one, "first_uv") == pytest.approx(spicerun.figure(one, "second_uv"), abs=1.0)
    # and the draw is there: another seed leaves the latch elsewhere
    assert abs(spicerun.figure(one, "first_uv") - spicerun.figure(two, "first_uv")) > 1000


def test_offset_moves_by_a_known_shift_on_bl(netlists, tmp_path):
    # 20 mV more on BL must take 20 mV off the split needed, which fixes the sign of the figure
    deck = sense_amp_sizing.OFFSET_DECK.read_text()
    shifted = deck.replace("xdut bl blb vdd sae", "vshift bl_pin bl 20m\nxdut bl_pin blb vdd sae")
    assert shifted != deck
    plain = spicerun.run_deck(deck, tmp_path / "plain", {sense_amp.NAME: netlists[sense_amp.NAME]})
    moved = spicerun.run_deck(shifted, tmp_path / "moved", {sense_amp.NAME: netlists[sense_amp.NAME]})
    assert spicerun.figure(moved, "offset_mv") - spicerun.figure(plain, "offset_mv") == pytest.approx(-20, abs=1.0)


def test_offset_sigma_against_the_pelgrom_estimate(netlists, tmp_path):
    values = sense_amp_sizing.offset_samples(tmp_path, netlists[sense_amp.NAME], TT, range(1, 17), 2)
    measured = sense_amp_sizing.statistics(values).sigma_mv
    estimate = sense_amp_sizing.pair_sigma_mv(SIZES["pair_w"], SIZES["pair_l"])
    assert 0.6 <= measured / estimate <= 1.6


def test_offset_statistics_by_hand():
    stats = sense_amp_sizing.statistics([-10.0, 0.0, 10.0, 20.0])
    assert stats.mean_mv == pytest.approx(5.0)
    assert stats.sigma_mv == pytest.approx(math.sqrt(500 / 3))
    assert stats.worst_mv == 20.0
    assert stats.required_split_mv == pytest.approx(5.0 + 3 * math.sqrt(500 / 3) + periphery.SENSE_MARGIN_MV)
    with pytest.raises(ValueError):
        sense_amp_sizing.statistics([1.0])


@pytest.fixture(scope="module")
def column_tt(netlists, tmp_path_factory):
    return sense_amp_sizing.column_run(sense_amp_sizing.RESOLVE_DECK, tmp_path_factory.mktemp("resolve"), netlists, TT, SPLIT_MV)


def test_a_stored_1_reads_as_q_1_at_the_required_split(column_tt):
    log, reached = column_tt
    assert reached == pytest.approx(SPLIT_MV, abs=sense_amp_sizing.SPLIT_TOLERANCE_MV)
    assert spicerun.figure(log, "unset_cells") == 0
    assert spicerun.figure(log, "q_read_1_v") > 0.9 * 1.2
    assert spicerun.figure(log, "q_read_0_v") < 0.1 * 1.2
    assert spicerun.figure(log, "read_ok") == 1


def test_resolution_against_a_second_simulation(netlists, column_tt, tmp_path):
    # ideal sources hold the split on S and SB before SAE; on the column S still lags BL, so the
    # column read is slower, by 1.45 times at tt with the present output stage
    log, _ = column_tt
    ideal = spicerun.run_deck(sense_amp_sizing.with_split((CASES / "resolve_ideal.sp").read_text(), SPLIT_MV), tmp_path,
                              {sense_amp.NAME: netlists[sense_amp.NAME]})
    ratio = spicerun.figure(log, "resolve_0_ns") / spicerun.figure(ideal, "resolve_0_ns")
    assert 1.0 <= ratio <= 1.6


def _fake_runs(monkeypatch, splits):
    """run_deck replaced by logs that give each split in turn, or no split where None."""
    given = iter(splits)

    def run_deck(deck, folder, *args, **kwargs):
        split = next(given)
        return "resolve_ns = 0.3\n" + ("" if split is None else f"split_mv = {split}\n")
    monkeypatch.setattr(sense_amp_sizing.spicerun, "run_deck", run_deck)


def test_column_run_moves_the_trigger_until_the_split_is_reached(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, [95.0, 85.0 + sense_amp_sizing.SPLIT_TOLERANCE_MV - 0.1])
    log, reached = sense_amp_sizing.column_run(sense_amp_sizing.RESOLVE_DECK, tmp_path, {}, TT, 85.0)
    assert reached == pytest.approx(85.0 + sense_amp_sizing.SPLIT_TOLERANCE_MV - 0.1)


@pytest.mark.parametrize("off", [sense_amp_sizing.SPLIT_TOLERANCE_MV + 0.1, -sense_amp_sizing.SPLIT_TOLERANCE_MV - 0.1])
def test_column_run_refuses_a_split_just_past_the_tolerance(monkeypatch, tmp_path, off):
    _fake_runs(monkeypatch, [85.0 + off] * 3)
    with pytest.raises(ValueError):
        sense_amp_sizing.column_run(sense_amp_sizing.RESOLVE_DECK, tmp_path, {}, TT, 85.0)


def test_column_run_refuses_a_log_without_the_split(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, [None])
    with pytest.raises(spicerun.SpiceError):
        sense_amp_sizing.column_run(sense_amp_sizing.RESOLVE_DECK, tmp_path, {}, TT, 85.0)


def test_an_unset_cell_voids_the_read(netlists, tmp_path):
    deck = sense_amp_sizing.RESOLVE_DECK.read_text()
    loose = re.sub(r"(?m)^\.ic v\(xc5\.q\).*$", "", deck)
    assert loose != deck
    log = spicerun.run_deck(sense_amp_sizing.with_split(loose, 120), tmp_path, netlists)
    assert spicerun.figure(log, "unset_cells") == 1
    assert spicerun.figure(log, "read_ok") == 0


def test_resolution_meets_the_target_at_ss_125(netlists, tmp_path):
    # 80 mV lies below the required split at ss 125 C, which keeps the check on the safe side
    log, reached = sense_amp_sizing.column_run(sense_amp_sizing.RESOLVE_DECK, tmp_path, netlists, SS_HOT, 80.0)
    assert reached == pytest.approx(80.0, abs=sense_amp_sizing.SPLIT_TOLERANCE_MV)
    assert spicerun.figure(log, "read_ok") == 1
    assert spicerun.figure(log, "resolve_ns") <= periphery.SENSE_RESOLVE_NS


def test_q_holds_through_a_write_and_a_precharge(netlists, tmp_path):
    log = sense_amp_sizing.hold_run(tmp_path, netlists, TT, SPLIT_MV)
    assert spicerun.figure(log, "hold_ok") == 1
    assert spicerun.figure(log, "bl_swing_v") < 0.05
    assert spicerun.figure(log, "blb_swing_v") < 0.05


def test_hold_bench_flags_a_sense_during_a_write(netlists, tmp_path):
    # SAE fired in the middle of the first write must reset Q, and the figure must say so
    deck = sense_amp_sizing.HOLD_DECK.read_text()
    broken = deck.replace("vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 3.4n",
                          "vwin win 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0 2.5n 0 2.55n {vdd} 2.75n {vdd} 2.8n 0 3.4n")
    assert broken != deck
    log = spicerun.run_deck(sense_amp_sizing.with_split(broken, SPLIT_MV), tmp_path, netlists)
    assert spicerun.figure(log, "hold_ok") == 0
    assert spicerun.figure(log, "q_low_1_v") < 0.1 * 1.2


def test_standby_against_the_table_estimate(netlists, tmp_path):
    log = spicerun.run_deck(sense_amp_sizing.STANDBY_DECK, tmp_path, {sense_amp.NAME: netlists[sense_amp.NAME]})
    assert spicerun.figure(log, "state_gap_v") > 0.9 * 1.2
    ratio = spicerun.figure(log, "standby_na") / sense_amp_sizing.standby_estimate_na(SIZES)
    assert 0.75 <= ratio <= 1.33


def test_with_split_needs_its_parameter_line():
    with pytest.raises(ValueError):
        sense_amp_sizing.with_split("title\n.end\n", 80)
    assert ".param split=0.08500" in sense_amp_sizing.with_split(sense_amp_sizing.RESOLVE_DECK.read_text(), 85)
