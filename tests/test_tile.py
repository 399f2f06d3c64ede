import dataclasses
import re
from collections import Counter

import klayout.db as db
import pytest

from skysizer.cells import floorplan, layout, tile
from skysizer.cells.floorplan import COLUMNS, ROWS
from skysizer.sizing import cell_sizes
from skysizer.views import tile as tile_views

COLUMN, ROW = floorplan.frames()
ARRAY_TOP = ROWS * ROW.pitch
ARRAY_RIGHT = COLUMN.left + COLUMNS * COLUMN.width


@pytest.fixture(scope="module")
def parts():
    return tile.parts()


@pytest.fixture(scope="module")
def schematic(parts):
    return tile.cell(parts)


@pytest.fixture(scope="module")
def drawn(parts):
    return tile.draw(parts)


@pytest.fixture(scope="module")
def blocked(drawn):
    return tile_views.obstructions(drawn)


def slot(column, row):
    left = COLUMN.left + column * COLUMN.width
    bottom = row * ROW.pitch
    return (left, bottom, left + COLUMN.width, bottom + ROW.pitch)


def edges(box):
    return (box.left, box.bottom, box.right, box.top)


def boundaries(target, top):
    """Cell name, transformation and transformed prBoundary of every instance in the top cell."""
    marker = target.layer(*layout.LAYERS["prBoundary"])
    return [(instance.cell.name, instance.trans, edges(instance.trans * instance.cell.bbox(marker)))
            for instance in top.each_inst()]


def mirrored_as_its_slot(trans, box, column, row):
    """The cell's lower-left corner lies on the slot's right edge in odd columns and on its top edge in odd rows."""
    corner = trans * db.Point(COLUMN.left, 0)
    return corner.x == box[2 if column % 2 else 0] and corner.y == box[3 if row % 2 else 1]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found


def metal(target, top, name):
    return db.Region(top.begin_shapes_rec(target.layer(*layout.LAYERS[name]))).merged()


def pin_boxes(t, name):
    return [box for boxes in t.pins.values() for layer_name, box in boxes if layer_name == name]


def bit_line(trans):
    box = trans * db.Box(COLUMN.bl[0], 0, COLUMN.bl[1], 1)
    return box.left, box.right


# netlist

def test_ports_are_in_the_architecture_order(schematic):
    expected = [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(16)] + [f"Q{bit}" for bit in range(16)]
    expected += ["PRE_N", "WLEN", "WE", "SAE", "VDD", "VDD_CELL", "VSS"]
    assert schematic.port_names() == expected
    assert [port.name for port in tile.ports()] == expected


def test_every_bitcell_is_on_its_bit_lines_and_word_line(schematic, parts):
    cells = [(name, nets) for name, part, nets in schematic.instances if part == parts.bitcell.name]
    expected = {f"r{row}c{column}": [f"BL{column}", f"BLB{column}", f"WL{row}", "VDD_CELL", "VSS"]
                for row in range(ROWS) for column in range(COLUMNS)}
    assert len(cells) == 256
    assert dict(cells) == expected


@pytest.mark.parametrize("kind, data", [("precharge", None), ("write_driver", "D"), ("sense_amp", "Q")])
def test_one_column_cell_of_each_kind_per_column(schematic, parts, kind, data):
    part = getattr(parts, kind)
    found = {}
    for _, name, nets in schematic.instances:
        if name == part.name:
            wired = dict(zip(part.port_names(), nets))
            column = int(wired["BL"].removeprefix("BL"))
            assert wired["BLB"] == f"BLB{column}"
            if data:
                assert wired[data] == f"{data}{column}"
            found[column] = found.get(column, 0) + 1
    assert found == {column: 1 for column in range(COLUMNS)}


def test_precharge_and_sense_amplifiers_share_pre_n(schematic, parts):
    wired = [dict(zip(part.port_names(), nets)) for _, name, nets in schematic.instances
             for part in (parts.precharge, parts.sense_amp) if name == part.name]
    assert len(wired) == 2 * COLUMNS
    assert {nets["PRE_N"] for nets in wired} == {"PRE_N"}


def test_a_metal3_riser_joins_both_pre_n_pins(drawn):
    metal2 = metal(drawn.layout, drawn.top, "Metal2")
    metal3 = metal(drawn.layout, drawn.top, "Metal3")
    via2 = metal(drawn.layout, drawn.top, "Via2")
    rails = [metal2.interacting(db.Region(db.Box(*box))) for layer_name, box in drawn.pins["PRE_N"]]
    assert len(rails) == 2 and rails[0].interacting(rails[1]).is_empty()
    risers = [metal3.interacting(via2 & rail) for rail in rails]
    assert not risers[0].is_empty() and not (risers[0] & risers[1]).is_empty()


def test_one_decoder_on_the_address_and_word_lines(schematic, parts):
    decoders = [nets for _, name, nets in schematic.instances if name == parts.row_decoder.name]
    expected = [f"A{bit}" for bit in range(4)] + ["WLEN"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"]
    assert decoders == [expected]


def test_written_netlist_has_one_subckt_per_part_and_no_multiplier(parts, tmp_path):
    text = tile_views.write_netlist(tmp_path / "tile.spice", parts).read_text()
    assert not [line for line in text.splitlines() if re.search(r"\bm\s*=", line, re.IGNORECASE)]
    names = Counter(line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert names == Counter([part.name for part in parts.all()] + [tile.NAME])


# placement

@pytest.fixture(scope="module")
def bitcells(drawn, parts):
    placed = {}
    for name, trans, box in boundaries(drawn.layout, drawn.top):
        if name == parts.bitcell.name:
            placed.setdefault(box, []).append(trans)
    return placed


def test_bitcells_fill_their_slots_once(bitcells):
    assert sum(len(found) for found in bitcells.values()) == ROWS * COLUMNS
    assert set(bitcells) == {slot(column, row) for row in range(ROWS) for column in range(COLUMNS)}
    for row in range(ROWS):
        for column in range(COLUMNS):
            box = slot(column, row)
            assert len(bitcells[box]) == 1
            assert mirrored_as_its_slot(bitcells[box][0], box, column, row), (row, column)


# the former formula left columns 3 and 15 and rows 3 and 15 empty, and put column 5 on column 9
@pytest.mark.parametrize("column, row", [(3, 0), (5, 0), (15, 0), (0, 3), (0, 15), (15, 15)])
def test_bitcell_past_the_first_mirrored_pair_is_on_its_slot(bitcells, column, row):
    box = slot(column, row)
    assert len(bitcells.get(box, [])) == 1
    assert mirrored_as_its_slot(bitcells[box][0], box, column, row)


def test_no_two_instance_boundaries_overlap(drawn):
    boxes = [box for _, _, box in boundaries(drawn.layout, drawn.top)]
    assert len(boxes) == ROWS * COLUMNS + 3 * COLUMNS + 1
    merged = region(boxes)
    assert merged.area() == sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)


def test_column_cells_stack_above_and_below_their_column(drawn, parts):
    marker = drawn.layout.layer(*layout.LAYERS["prBoundary"])
    height = {kind: drawn.layout.cell(getattr(parts, kind).name).bbox(marker).height()
              for kind in ("precharge", "write_driver", "sense_amp")}
    spans = {"precharge": (ARRAY_TOP, ARRAY_TOP + height["precharge"]),
             "write_driver": (ARRAY_TOP + height["precharge"], ARRAY_TOP + height["precharge"] + height["write_driver"]),
             "sense_amp": (-height["sense_amp"], 0)}
    placed = boundaries(drawn.layout, drawn.top)
    array_bit_lines = {}
    for name, trans, box in placed:
        if name == parts.bitcell.name and box[1] == 0:
            array_bit_lines[(box[0] - COLUMN.left) // COLUMN.width] = bit_line(trans)
    for kind, (low, high) in spans.items():
        found = sorted((box, bit_line(trans)) for name, trans, box in placed if name == getattr(parts, kind).name)
        expected = [(slot(column, 0)[0], low, slot(column, 0)[2], high) for column in range(COLUMNS)]
        assert [box for box, _ in found] == expected, kind
        assert [track for _, track in found] == [array_bit_lines[column] for column in range(COLUMNS)], kind
    decoder = [box for name, _, box in placed if name == parts.row_decoder.name]
    assert len(decoder) == 1 and decoder[0][2] == COLUMN.left


@pytest.fixture(scope="module")
def bitcell_geometry():
    return layout.bitcell_geometry(cell_sizes.read_sizes())


# 4x4 and 3x6 fail under the former 2 * x0 + 2 * c * width, which holds only for c = 1
@pytest.mark.parametrize("rows, columns", [(4, 4), (3, 6)])
def test_mirrored_array_puts_every_instance_on_its_slot(bitcell_geometry, rows, columns):
    target = db.Layout()
    target.dbu = 0.001
    leaf = layout.to_cell(target, bitcell_geometry)
    top = layout.mirrored_array(target, leaf, bitcell_geometry, rows, columns, "array")
    placed = {box: trans for _, trans, box in boundaries(target, top)}
    x0, y0, x1, y1 = bitcell_geometry.boundary
    assert (x1 - x0, y1 - y0) == (COLUMN.width, ROW.pitch) and (x0, y0) == (COLUMN.left, 0)
    assert len(placed) == rows * columns == top.child_instances()
    for row in range(rows):
        for column in range(columns):
            box = slot(column, row)
            assert box in placed, (row, column)
            assert mirrored_as_its_slot(placed[box], box, column, row), (row, column)


# pins

def test_every_port_has_a_pin_on_its_layer_within_the_tile(drawn):
    x0, y0, x1, y1 = drawn.bbox
    for port in tile.ports():
        boxes = [box for layer_name, box in drawn.pins.get(port.name, []) if layer_name == port.layer]
        assert boxes, port.name
    assert set(drawn.pins) == {port.name for port in tile.ports()}
    for net, boxes in drawn.pins.items():
        for _, (left, bottom, right, top) in boxes:
            assert x0 <= left < right <= x1 and y0 <= bottom < top <= y1, net


@pytest.mark.parametrize("name", ["Metal2", "Metal3"])
def test_signal_pins_reach_the_metal_of_the_cells_and_no_other_pin(drawn, name):
    drawn_metal = metal(drawn.layout, drawn.top, name)
    shapes = drawn.top.begin_shapes_rec(drawn.layout.layer(*layout.LAYERS[name]))
    shapes.min_depth = 1
    cells = db.Region(shapes)
    pins = [(net, db.Region(db.Box(*box))) for net, boxes in drawn.pins.items()
            for layer_name, box in boxes if layer_name == name]
    for net, pin in pins:
        joined = drawn_metal.interacting(pin)
        assert (pin - drawn_metal).is_empty(), net
        assert net in tile.SUPPLIES or not joined.interacting(cells).is_empty(), net
        assert not [other for other, box in pins if other != net and not joined.interacting(box).is_empty()], net


@pytest.mark.parametrize("nets, side", [
    ([f"D{bit}" for bit in range(COLUMNS)] + ["A2", "A3", "WLEN"], 3),
    ([f"Q{bit}" for bit in range(COLUMNS)] + ["A0", "A1"], 1),
    (["PRE_N", "WE", "SAE"], 2),
])
def test_signal_pins_reach_their_edge(drawn, nets, side):
    for net in nets:
        assert any(box[side] == drawn.bbox[side] for _, box in drawn.pins[net]), net


def test_supply_pins_are_the_full_height_straps(drawn):
    metal3 = metal(drawn.layout, drawn.top, "Metal3")
    vias = metal(drawn.layout, drawn.top, "Via2")
    for net in tile.SUPPLIES:
        [(layer_name, box)] = drawn.pins[net]
        assert layer_name == "Metal3"
        assert box[0] > ARRAY_RIGHT
        assert (box[1], box[3]) == (drawn.bbox[1], drawn.bbox[3]), net
        strap = metal3.interacting(db.Region(db.Box(*box)))
        assert strap.count() == 1 and strap.bbox() == db.Box(*box), net
        assert not vias.inside(strap).is_empty(), net


# obstructions

@pytest.mark.parametrize("name", tile_views.METALS)
def test_obstructions_are_rectangles_inside_the_tile(blocked, drawn, name):
    x0, y0, x1, y1 = drawn.bbox
    assert blocked[name]
    for left, bottom, right, top in blocked[name]:
        assert x0 <= left < right <= x1 and y0 <= bottom < top <= y1


@pytest.mark.parametrize("name", tile_views.METALS)
def test_obstructions_clear_the_pins_and_cover_the_rest_of_the_metal(blocked, drawn, name):
    pins = region(pin_boxes(drawn, name))
    covered = region(blocked[name])
    assert (covered & pins).is_empty()
    assert (metal(drawn.layout, drawn.top, name) - (covered + pins)).is_empty()


def test_metal1_has_no_pin_and_is_blocked_whole(blocked, drawn):
    assert not pin_boxes(drawn, "Metal1")
    assert blocked["Metal1"] == [drawn.bbox]


# LEF

def test_lef_has_one_pin_per_port_with_direction_and_use(drawn, schematic):
    text = tile_views.lef_text(drawn, schematic)
    found = re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;\n    PORT\n      LAYER (\S+) ;",
                       text, re.MULTILINE)
    assert found == [(port.name, port.direction, port.use, port.layer) for port in schematic.ports]
    assert len(re.findall(r"^  PIN ", text, re.MULTILINE)) == len(schematic.ports)


def test_lef_refuses_a_port_without_a_pin(drawn, schematic):
    short = dataclasses.replace(drawn, pins={net: boxes for net, boxes in drawn.pins.items() if net != "SAE"})
    with pytest.raises(ValueError, match="SAE"):
        tile_views.lef_text(short, schematic)


def test_lef_refuses_a_pin_outside_the_tile(drawn, schematic):
    x0, y0, x1, y1 = drawn.bbox
    layer_name, (px0, py0, px1, py1) = drawn.pins["SAE"][0]
    for shift in (5, x1 - px1 + 5):
        moved = dict(drawn.pins, SAE=[(layer_name, (px0 + shift, py0, px1 + shift, py1))])
        if px1 + shift <= x1:
            continue
        with pytest.raises(ValueError, match="SAE.*outside"):
            tile_views.lef_text(dataclasses.replace(drawn, pins=moved), schematic)
    inside = dict(drawn.pins, SAE=[(layer_name, (px0 - 5, py0, px1 - 5, py1))])
    assert "PIN SAE" in tile_views.lef_text(dataclasses.replace(drawn, pins=inside), schematic)


def test_tile_has_its_boundary(drawn):
    boundary = [shape.box for shape in drawn.top.shapes(drawn.layout.layer(*layout.LAYERS["prBoundary"])).each()]
    assert [(box.left, box.bottom, box.right, box.top) for box in boundary] == [drawn.bbox]


def with_metal(t, name, box):
    target = t.layout.dup()
    top = target.cell(t.top.name)
    top.shapes(target.layer(*layout.LAYERS[name])).insert(db.Box(*box))
    return dataclasses.replace(t, layout=target, top=top)


@pytest.mark.parametrize("name, side", [("Metal1", 0), ("Metal2", 1), ("Metal3", 2), ("Metal3", 3)])
def test_lef_refuses_metal_past_the_tile_edge(drawn, schematic, name, side):
    x0, y0, x1, y1 = drawn.bbox
    inside = [(x0, y0 + 5000, x0 + 400, y0 + 5400), (x0 + 5000, y0, x0 + 5400, y0 + 400),
              (x1 - 400, y0 + 5000, x1, y0 + 5400), (x0 + 5000, y1 - 400, x0 + 5400, y1)][side]
    outside = list(inside)
    outside[side] += -5 if side < 2 else 5
    tile_views.lef_text(with_metal(drawn, name, inside), schematic)
    with pytest.raises(ValueError, match=name):
        tile_views.lef_text(with_metal(drawn, name, tuple(outside)), schematic)
