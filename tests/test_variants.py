import klayout.db as db
import pytest

from skysizer.benches import variants
from skysizer.cells import floorplan, layout, periphery, sense_amp_sizing, tile
from skysizer.cells.row_decoder_layout import tracks
from skysizer.sizing.cell_sizes import read_sizes

NAMES = [rule.name for rule in variants.RULES]
COLUMN_CELLS = ("precharge", "write_driver", "sense_amp")


@pytest.fixture(scope="module", params=NAMES)
def variant(request):
    name = request.param
    parts = tile.parts(variants.sizes_file(name), variants.periphery_file(name))
    return name, parts


def test_each_sizes_file_names_its_rule_first():
    for rule in variants.RULES:
        first = variants.sizes_file(rule.name).read_text().splitlines()[0]
        assert first == f"# {rule.name} variant, chosen by rule: {rule.says}"


def test_one_variant_is_wider_by_the_step_and_one_narrower():
    base = variants.pitch_nm(read_sizes())
    pitches = {name: variants.pitch_nm(read_sizes(variants.sizes_file(name))) for name in NAMES}
    assert pitches["wide"] - base >= variants.PITCH_STEP_NM
    assert base - pitches["narrow"] >= variants.PITCH_STEP_NM


def test_the_files_hold_what_their_rules_give():
    assert read_sizes(variants.sizes_file("wide")) == variants.classic()
    assert read_sizes(variants.sizes_file("narrow")) == variants.narrowest()


def test_column_cells_fill_the_cell_pitch(variant):
    name, parts = variant
    column, _ = floorplan.frames(parts.sizes)
    cell = layout.bitcell_geometry(parts.sizes)
    assert column.width == cell.boundary[2] - cell.boundary[0]
    for module in COLUMN_CELLS:
        geometry = parts.geometry(module)
        assert (geometry.boundary[0], geometry.boundary[2]) == (column.left, column.right), (name, module)
        assert geometry.bbox()[0] >= column.left and geometry.bbox()[2] <= column.right, (name, module)
        for net, track in (("BL", column.bl), ("BLB", column.blb)):
            edge = [s.box for s in geometry.shapes if (s.layer, s.net) == ("Metal1", net) and s.box[1] == 0]
            assert [(box[0], box[2]) for box in edge] == [track], (name, module, net)


def test_row_decoder_meets_every_word_line_track(variant):
    name, parts = variant
    _, row = floorplan.frames(parts.sizes)
    assert tracks(row)["t0"] == row.wl_offset
    geometry = parts.geometry("row_decoder")
    assert geometry.boundary[3] == floorplan.ROWS * row.pitch
    for index in range(floorplan.ROWS):
        stub = [s.box for s in geometry.shapes if (s.layer, s.net) == ("Metal2", f"WL{index}") and s.box[2] == 0]
        assert stub and all((box[1] + box[3]) // 2 == row.wl_center(index) for box in stub), (name, index)


def test_sense_amplifier_logic_follows_the_column(variant):
    name, parts = variant
    assert parts.periphery_sizes["sense_amp"]["logic_w"] == sense_amp_sizing.logic_width(parts.sizes)


def test_the_tile_is_drawn_on_the_variant_pitch(variant):
    name, parts = variant
    column, row = floorplan.frames(parts.sizes)
    drawn = tile.draw(parts)
    cells = {inst.cell.name: inst for inst in drawn.top.each_inst()}
    assert set(cells) == {"sram6t_cell", "sram6t_precharge", "sram6t_write_driver", "sram6t_sense_amp",
                          "sram6t_row_decoder"}
    array = db.Region(drawn.top.begin_shapes_rec(drawn.layout.layer(*layout.LAYERS["prBoundary"])))
    assert array.bbox().width() > floorplan.COLUMNS * column.width
    assert drawn.bbox[3] > floorplan.ROWS * row.pitch


def test_array_of_the_tile_steps_by_the_variant_frames(variant):
    name, parts = variant
    column, row = floorplan.frames(parts.sizes)
    drawn = tile.draw(parts)
    boundary = drawn.layout.layer(*layout.LAYERS["prBoundary"])
    array = db.Region()
    for instance in drawn.top.each_inst():
        if instance.cell.name == "sram6t_cell":
            array += db.Region(instance.cell.begin_shapes_rec(boundary)).transformed(instance.trans)
    box = array.merged().bbox()
    assert (box.left, box.bottom) == (column.left, 0), name
    assert (box.width(), box.height()) == (floorplan.COLUMNS * column.width, floorplan.ROWS * row.pitch), name


def test_narrow_frames_follow_the_narrow_cell():
    sizes = read_sizes(variants.sizes_file("narrow"))
    column, row = floorplan.frames(sizes)
    plan = layout.plan(sizes)
    assert (column.left, column.right, row.pitch) == (plan.left, plan.right, plan.top)
    assert column.width <= variants.pitch_nm(read_sizes()) - variants.PITCH_STEP_NM
    committed, _ = floorplan.frames(read_sizes())
    assert column.bl == committed.bl
    assert column.blb[1] - column.blb[0] == committed.blb[1] - committed.blb[0]
    assert column.right - column.blb[1] == committed.right - committed.blb[1]


def test_committed_parts_are_those_of_the_data_folder():
    parts = tile.parts()
    assert parts.sizes == read_sizes()
    assert parts.periphery_sizes == {module: periphery.read_sizes(module) for module in periphery.MODULES}
