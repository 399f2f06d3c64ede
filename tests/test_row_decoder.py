import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from skysizer import netlist
from skysizer.cells import periphery, row_decoder, row_decoder_layout, row_decoder_sizing
from skysizer.cells.floorplan import ROWS, frames
from skysizer.cells.row_decoder import NAME
from skysizer.sizing import spicerun, tables

SIZES = row_decoder_sizing.size()
COLUMN, ROW = frames()
BELOW = len(row_decoder.BELOW)
TARGET_NS = row_decoder_sizing.RISE_SHARE * periphery.WORD_LINE_RISE_NS
BENCHES = Path(__file__).resolve().parents[1] / "benches"


@pytest.fixture(scope="module")
def extracted():
    return periphery.extract([NAME, "sram6t_cell"])


@pytest.fixture(scope="module")
def drawn():
    return row_decoder_layout.geometry(SIZES)


# sizing

def test_sizes_are_deterministic_and_on_the_width_grid():
    assert row_decoder_sizing.size() == SIZES
    assert set(SIZES) == set(row_decoder.KEYS)
    for key, value in SIZES.items():
        assert value >= 0.13
        assert abs(value * 100 - round(value * 100)) < 1e-6, key


def test_committed_sizes_are_the_tool_sizes():
    assert periphery.read_sizes("row_decoder") == pytest.approx(SIZES)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
def test_driver_edge_is_just_inside_its_target(kind):
    width = SIZES[f"driver_{kind[0]}_w"]
    corner = row_decoder_sizing.slowest_corner(kind)
    load = row_decoder_sizing.TILE_LOAD_RATIO * row_decoder_sizing.WORD_LINE_LOAD_FF
    assert row_decoder_sizing.hand_edge_ns(kind, width, corner, load) <= TARGET_NS
    assert row_decoder_sizing.hand_edge_ns(kind, width - row_decoder.WIDTH_GRID_UM, corner, load) > TARGET_NS


def test_predecode_inverter_is_the_widest_that_its_row_holds():
    assert SIZES["predecode_p_w"] == SIZES["predecode_n_w"]
    row_decoder_layout.arrange(SIZES)
    wider = SIZES["predecode_p_w"] + row_decoder.WIDTH_GRID_UM
    with pytest.raises(ValueError, match="wider than a row slice"):
        row_decoder_layout.arrange(SIZES | {"predecode_p_w": wider, "predecode_n_w": wider})


def test_gates_ahead_of_the_predecode_inverters_take_the_narrowest_stack():
    assert SIZES["gate_p_w"] == SIZES["gate_n_w"] == row_decoder.WIDTH_MIN_UM


def test_a_slice_too_narrow_for_any_predecode_inverter_is_refused():
    # a driver too narrow leaves the predecoder's NAND3 wider than the slice at the narrowest inverter
    sizes = {key: value for key, value in SIZES.items() if not key.startswith("predecode")}
    with pytest.raises(ValueError, match="no predecode inverter fits"):
        row_decoder_sizing.predecode_width(sizes | {"driver_p_w": 0.3, "driver_n_w": 0.3, "nand_p_w": 0.3,
                                                    "nand_n_w": 0.3})


def test_slowest_corner_is_the_one_with_least_drive():
    corner = row_decoder_sizing.slowest_corner("pmos")
    names = [c.name for c in tables.specification_corners()]
    assert all(row_decoder_sizing.hand_edge_ns("pmos", 1.0, corner) >= row_decoder_sizing.hand_edge_ns("pmos", 1.0, name)
               for name in names)


def test_hand_edge_scales_inversely_with_width():
    narrow = row_decoder_sizing.hand_edge_ns("pmos", 0.9)
    wide = row_decoder_sizing.hand_edge_ns("pmos", 1.8)
    assert narrow == pytest.approx(2 * wide, rel=1e-6)


def test_hand_edge_against_the_table_current_by_hand():
    # constant current at mid swing is within 15 % of the charge integral
    device = tables.tables()["pmos"].sized("ss_m40", 0.3, 0.13)
    current = -float(device.current(0.0, 0.6, 1.2, 1.2))
    by_hand = row_decoder_sizing.WORD_LINE_LOAD_FF * 1e-15 * 0.96 / current * 1e9
    assert row_decoder_sizing.hand_edge_ns("pmos", 0.3, "ss_m40") == pytest.approx(by_hand, rel=0.15)


@pytest.mark.parametrize("stage, driver, factor", [("nand_p_w", "driver_p_w", 1), ("nand_n_w", "driver_n_w", 2)])
def test_nand_follows_the_fanout_rule(stage, driver, factor):
    assert SIZES[stage] * row_decoder_sizing.FANOUT >= factor * SIZES[driver]
    assert (SIZES[stage] - 0.01) * row_decoder_sizing.FANOUT < factor * SIZES[driver]


# schematic

def test_schematic_has_every_device_once_and_no_multiplier():
    cell = row_decoder.cell(SIZES)
    assert len(cell.devices) == 160
    assert len({device.name for device in cell.devices}) == 160
    text = netlist.spice_text(cell)
    assert not re.search(r"\bm\s*=", text)


def test_ports_and_pin_layers():
    ports = {port.name: port for port in row_decoder.cell(SIZES).ports}
    assert set(ports) == {"A0", "A1", "A2", "A3", "WLEN", "VDD", "VSS"} | {f"WL{row}" for row in range(ROWS)}
    assert all(ports[f"WL{row}"].layer == "Metal2" and ports[f"WL{row}"].direction == "OUTPUT" for row in range(ROWS))
    assert ports["VDD"].use == "POWER" and ports["VSS"].use == "GROUND"


def test_logic_selects_exactly_one_line_and_none_without_wlen():
    for address in range(16):
        high = [row for row in range(ROWS) if row_decoder.logic(address, True)[f"WL{row}"]]
        assert high == [address]
        assert not any(row_decoder.logic(address, False)[f"WL{row}"] for row in range(ROWS))


@pytest.mark.parametrize("build", [row_decoder.cell, row_decoder_layout.geometry])
def test_missing_size_is_refused(build):
    sizes = dict(SIZES)
    del sizes["driver_p_w"]
    with pytest.raises(ValueError, match="driver_p_w"):
        build(sizes)


@pytest.mark.parametrize("value", ["wide", float("nan"), 0.2, 0.455, True])
def test_garbled_size_is_refused(value):
    with pytest.raises(ValueError):
        row_decoder.cell(SIZES | {"nand_p_w": value})


def test_unknown_size_is_refused():
    with pytest.raises(ValueError):
        row_decoder_layout.geometry(SIZES | {"driver_w": 1.0})


# layout frame

def test_word_line_pins_land_on_the_array_tracks(drawn):
    labels = {text: (layer, x, y) for layer, text, x, y in drawn.labels}
    for row in range(ROWS):
        net = f"WL{row}"
        touching = [s.box for s in drawn.shapes if (s.layer, s.net) == ("Metal2", net) and s.box[2] == 0]
        assert len(touching) == 1
        x0, y0, x1, y1 = touching[0]
        assert (y0 + y1) // 2 == ROW.wl_center(row) and y1 - y0 == ROW.wl_width
        layer, x, y = labels[net]
        assert layer == "Metal2" and x0 <= x <= x1 and y0 <= y <= y1


def test_edge_band_holds_word_line_metal2_only(drawn):
    inside = [s for s in drawn.shapes if s.box[2] > -ROW.edge_band and s.layer != "prBoundary"]
    assert inside
    assert all(s.layer == "Metal2" and re.fullmatch(r"WL\d+", s.net) for s in inside)


def test_nwell_keeps_its_distance_from_the_array(drawn):
    wells = [s.box for s in drawn.shapes if s.layer == "NWell"]
    assert wells and max(box[2] for box in wells) <= -ROW.nwell_from_edge


def test_nothing_crosses_the_array_edge_or_the_tile_rows(drawn):
    x0, y0, x1, y1 = drawn.bbox()
    assert x1 == 0 and y0 == -BELOW * ROW.pitch and y1 == ROWS * ROW.pitch
    assert drawn.boundary == (x0, y0, x1, y1)


def test_rows_below_the_array_stay_left_of_the_column_cells(drawn):
    below = [s for s in drawn.shapes if s.box[1] < 0 and s.layer != "prBoundary"]
    assert below
    assert max(s.box[2] for s in below) <= COLUMN.left


def test_width_is_one_slice_and_its_well_tap(drawn):
    # from the array: N-well distance, NW.c, driver, two NAND2 columns with their gaps, pSD.i, pSD.d,
    # the well tap on end and NW.e
    s = {key: round(value * 1000) for key, value in SIZES.items()}
    slice_width = s["driver_p_w"] + 2 * (max(s["nand_p_w"], s["nand_n_w"]) + row_decoder_layout.COLUMN_GAP)
    bound = ROW.nwell_from_edge + 310 + slice_width + 300 + 180 + 300 + 240
    assert bound == 8080
    x0, y0, x1, y1 = drawn.bbox()
    assert x1 - x0 <= bound
    assert (x1 - x0) * (y1 - y0) / 1e6 < 0.75 * 19.425 * 38.0


def test_predecoded_lines_start_at_their_own_rows(drawn):
    for gate in row_decoder.gates():
        if gate.section != "below" or not gate.driver_out:
            continue
        lines = [s.box for s in drawn.shapes if (s.layer, s.net) == ("Metal3", gate.output)]
        assert len(lines) == 1
        assert lines[0][1] == gate.row * ROW.pitch and lines[0][3] == ROWS * ROW.pitch


@pytest.mark.parametrize("row, message", [(-BELOW - 1, "share its row"), (row_decoder.below_row("ph1"), "Metal1 space")])
def test_a_gate_beside_another_needs_room_and_a_partner(monkeypatch, row, message):
    moved = [dataclasses.replace(gate, row=row) if gate.prefix == "a1" else gate for gate in row_decoder.gates()]
    monkeypatch.setattr(row_decoder_layout, "gates", lambda: moved)
    with pytest.raises(ValueError, match=message):
        row_decoder_layout.arrange(SIZES)


def test_every_port_is_labelled_on_its_layer(drawn):
    ports = {port.name: port.layer for port in row_decoder.cell(SIZES).ports}
    labels = {text: layer for layer, text, _, _ in drawn.labels}
    assert labels == ports


def test_shapes_are_on_the_grid(drawn):
    assert all(value % 5 == 0 for shape in drawn.shapes for value in shape.box)


def test_supply_rails_keep_their_tracks(drawn):
    vdd = {(s.box[1] + s.box[3]) // 2 for s in drawn.shapes if (s.layer, s.net) == ("Metal2", "VDD")}
    assert vdd == {(2 * pair + 1) * ROW.pitch for pair in range(-BELOW // 2, ROWS // 2)}


# hand comparisons and second simulations at tt

def _timing_deck(keep_rows: set[int]) -> str:
    """The timing bench with the cells of every other row lumped at the far end of its line."""
    text = (BENCHES / "row_decoder_timing.sp").read_text()
    lines = []
    for line in text.splitlines():
        found = re.match(r"^(?:rw|xc)(\d+)_\d+ |^\.ic v\(xc(\d+)_|^\.meas tran (?:q|qb|gap)_(\d+)_", line)
        if found and int(next(row for row in found.groups() if row)) not in keep_rows:
            continue
        # the count of unset cells reads every cell's gap, and most cells are lumped here
        if line.startswith(".meas tran unset_cells "):
            continue
        lines.append(line)
    lumped = [f"rl{row} wl{row} wl{row}_15 {{16*rcell}}\ncl{row} wl{row}_15 0 {row_decoder_sizing.WORD_LINE_LOAD_FF}f"
              for row in range(ROWS) if row not in keep_rows]
    index = lines.index(".tran 5p 11n")
    return "\n".join(lines[:index] + lumped + lines[index:]) + "\n"


def test_load_capacitance_against_ngspice(extracted, tmp_path):
    cells = "\n".join(f"xc{i} vdd vdd wl vdd 0 sram6t_cell" for i in range(16))
    states = " ".join(f"v(xc{i}.q)={{vdd*{i % 2}}} v(xc{i}.qb)={{vdd*{1 - i % 2}}}" for i in range(16))
    deck = f"""word line load of 16 extracted cells
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_cell.spice
vdd vdd 0 {{vdd}}
{cells}
iwl 0 wl 10u
.ic v(wl)=0 {states}
.tran 10p 6n
.meas tran start when v(wl)=0.12 rise=1
.meas tran end when v(wl)=1.08 rise=1
.meas tran load_ff param='10u*(end-start)/0.96*1e15'
.end
"""
    log = spicerun.run_deck(deck, tmp_path, {"sram6t_cell": extracted["sram6t_cell"]}, "tt", 27)
    assert spicerun.figure(log, "load_ff") == pytest.approx(row_decoder_sizing.WORD_LINE_LOAD_FF, rel=0.1)


@pytest.fixture(scope="module")
def lumped_timing(extracted, tmp_path_factory):
    return spicerun.run_deck(_timing_deck({4, 5, 6}), tmp_path_factory.mktemp("timing"), extracted, "tt", 27)


def test_rise_against_the_driver_resistance(lumped_timing):
    log = lumped_timing
    rise = spicerun.figure(log, "wl_rise_ns")
    resistance = row_decoder_sizing.effective_resistance_ohm("pmos", SIZES["driver_p_w"], "tt")
    by_hand = math.log(9) * resistance * row_decoder_sizing.WORD_LINE_LOAD_FF * 1e-15 * 1e9
    # the estimate leaves out input slope and drain junctions, which measured 1.3 times at ss_m40
    assert 1.0 <= rise / by_hand <= 1.6
    assert spicerun.figure(log, "unselected_peak_mv") < periphery.WORD_LINE_LOW_MV
    assert 0 < spicerun.figure(log, "wlen_to_wl_ns") < 2


def _wlen_deck(row: int) -> str:
    """WLEN's rise to one word line's far end, each line lumped, with its own edges and measure."""
    lines = " ".join(f"wl{index}" for index in range(ROWS))
    address = "\n".join(f"va{bit} a{bit} 0 {{vdd*{(row >> bit) & 1}}}" for bit in range(4))
    loads = "\n".join(f"rl{index} wl{index} far{index} 18.9\ncl{index} far{index} 0 {row_decoder_sizing.WORD_LINE_LOAD_FF}f"
                      for index in range(ROWS))
    return f"""WLEN to one word line on the extracted decoder, every line lumped
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/{NAME}.spice
vdd vdd 0 {{vdd}}
{address}
vwlen wlen 0 pwl(0 0 1n 0 1.05n {{vdd}})
xdec a0 a1 a2 a3 wlen {lines} vdd 0 {NAME}
{loads}
.tran 2p 3n
.meas tran t_enable when v(wlen)=0.6 rise=1
.meas tran t_line when v(far{row})=0.6 rise=1
.meas tran delay_ns param='(t_line - t_enable)*1e9'
.end
"""


def test_wlen_delay_against_a_second_deck(extracted, lumped_timing, tmp_path):
    # the bench's figure, from row 5 with the cells of rows 4 to 6 drawn out, against a deck of its own
    # with every line lumped, WLEN's edge at 0.6 V and the far end of the line
    log = spicerun.run_deck(_wlen_deck(5), tmp_path, {NAME: extracted[NAME]}, "tt", 27)
    second = spicerun.figure(log, "delay_ns")
    assert spicerun.figure(lumped_timing, "wlen_to_wl_ns") == pytest.approx(second, rel=0.1)


def test_a_cell_left_unset_is_counted(extracted, tmp_path):
    text = (BENCHES / "row_decoder_timing.sp").read_text()
    loose = re.sub(r"(?m)^\.ic v\(xc3_7\.q\).*$", "", text)
    assert loose != text
    log = spicerun.run_deck(loose, tmp_path, extracted, "tt", 27)
    assert spicerun.figure(log, "unset_cells") == 1
    assert spicerun.figure(log, "gap_3_7_v") < 0.9 * 1.2


def _function_deck(swap_a0_a1: bool = False) -> str:
    text = (BENCHES / "row_decoder_function.sp").read_text()
    lines = [line for line in text.splitlines()
             if not re.match(r"^(rw|xc|vbl|\.ic |\.meas tran (q_|qb_|gap_|unset_cells )|\.include \.\./build/extracted/sram6t_cell)", line)]
    lumped = [f"rl{row} wl{row} wl{row}_15 19\ncl{row} wl{row}_15 0 {row_decoder_sizing.WORD_LINE_LOAD_FF}f" for row in range(ROWS)]
    index = next(i for i, line in enumerate(lines) if line.startswith(".tran "))
    text = "\n".join(lines[:index] + lumped + lines[index:]) + "\n"
    if swap_a0_a1:
        text = text.replace("xdec a0 a1 ", "xdec a1 a0 ")
    return text


def test_function_with_lumped_lines_matches_the_logic(extracted, tmp_path):
    log = spicerun.run_deck(_function_deck(), tmp_path / "plain", {NAME: extracted[NAME]}, "tt", 27)
    assert spicerun.figure(log, "wrong_lines") == 0
    swapped = spicerun.run_deck(_function_deck(True), tmp_path / "swapped", {NAME: extracted[NAME]}, "tt", 27)
    # a0 and a1 swapped misplace rows 1, 2, 5, 6, 9, 10, 13 and 14, two lines each with WLEN high
    assert spicerun.figure(swapped, "wrong_lines") == 16


def _standby_by_hand(a0: int) -> float:
    """Table leakage at tt: each off path as its top off device with the supply across it, plus the gate
    current of every on device whose channel sits at a rail."""
    levels = row_decoder.logic(0b1010 | a0, False)
    table = tables.tables()
    vdd = 1.2

    def leak(kind, width, on):
        # past the table's widest entry its current per width is scaled
        listed = min(width, float(table[kind].widths[-1]))
        device = table[kind].sized("tt", listed, SIZES["l"])
        scale = width / listed
        if kind == "nmos":
            return scale * float(device.gate_into(vdd, 0, 0, 0) if on else device.current(0, vdd, 0, 0))
        return -scale * float(device.gate_into(0, vdd, vdd, vdd) if on else device.current(vdd, 0, vdd, vdd))

    total = 0.0
    for gate in row_decoder.gates():
        p_w, n_w = (SIZES[key] for key in gate.stage_sizes)
        inputs = [levels[net] for net in gate.inputs]
        if levels[gate.stage_out]:
            total += sum(leak("pmos", p_w, True) for level in inputs if not level)
            total += leak("nmos", n_w, False)
            total += sum(leak("nmos", n_w, True) for index, level in enumerate(inputs)
                         if level and index < min(i for i, each in enumerate(inputs) if not each))
        else:
            total += len(inputs) * leak("pmos", p_w, False)
            total += len(inputs) * leak("nmos", n_w, True)
        if gate.driver_out:
            p_w, n_w = (SIZES[key] for key in gate.driver_sizes)
            high = levels[gate.driver_out]
            total += leak("pmos", p_w, high) + leak("nmos", n_w, not high)
    return total * 1e9


def test_standby_against_table_leakage(extracted, tmp_path):
    log = spicerun.run_deck(BENCHES / "row_decoder_standby.sp", tmp_path, {NAME: extracted[NAME]}, "tt", 27)
    simulated = spicerun.figure(log, "standby_na")
    by_hand = max(_standby_by_hand(0), _standby_by_hand(1))
    assert 0.6 <= simulated / by_hand <= 1.5


def test_benches_load_every_word_line_with_sixteen_cells():
    for bench in ("timing", "function"):
        text = (BENCHES / f"row_decoder_{bench}.sp").read_text()
        assert not re.search(r"\bm\s*=", text)
        for row in range(ROWS):
            cells = re.findall(rf"(?m)^xc{row}_\d+ bl\d+ blb\d+ wl{row}_\d+ vdd_cell 0 sram6t_cell$", text)
            assert len(cells) == 16
        assert len(re.findall(r"(?m)^\.ic ", text)) == ROWS * 16
